// TDC transfer figures
#pragma once

#include "meas/reader.hpp"

#include <vector>

namespace meas {

// Delay is the DCO rising edge minus the window opening
struct TdcSample {
    double delay_s = 0.0;
    int code = 0;
};

struct Tdc {
    double tau_s = 0.0;
    double offset_s = 0.0;
    double range_s = 0.0;
    double dnl_max_lsb = 0.0;
    bool monotonic = true;
    int codes_seen = 0;
};

std::vector<TdcSample> tdc_samples_from_table(const Table& table);

Tdc tdc_transfer(std::vector<TdcSample> samples, int full_scale = 52);

} // namespace meas
