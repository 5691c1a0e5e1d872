// DCO band overlap
#pragma once

#include "meas/reader.hpp"

#include <vector>

namespace meas {

// A larger band code is a slower band
struct Band {
    int code = 0;
    double f_low_hz = 0.0;
    double f_high_hz = 0.0;
};

struct Overlap {
    double f_min_hz = 0.0;
    double f_max_hz = 0.0;
    double band_overlap_pct = 0.0;
    int band_overlap_worst_band = 0;
    double band_step_max_pct = 0.0;
    double fine_range_min_pct = 0.0;
};

std::vector<Band> bands_from_table(const Table& table);

Overlap band_overlap(std::vector<Band> bands, double range_low_hz = 3.0e9,
                     double range_high_hz = 6.0e9);

} // namespace meas
