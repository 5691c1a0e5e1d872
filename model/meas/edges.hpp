// Edge crossings and frequency
#pragma once

#include <limits>
#include <vector>

namespace meas {

enum class Slope { rising, falling };

struct Window {
    double from = -std::numeric_limits<double>::infinity();
    double to = std::numeric_limits<double>::infinity();
};

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Slope slope, Window window = {});

struct Frequency {
    double freq_hz = 0.0;
    int periods = 0;
};

Frequency frequency(const std::vector<double>& time, const std::vector<double>& value,
                    double level, Window window = {});

} // namespace meas
