// Divider and counter arithmetic
#pragma once

#include <cmath>

namespace rinwin {

// Falling edges of the divided clock between two DCO phases (after from, up to
// to), for a divider started at DCO edge origin. The divided clock rises on DCO
// edges origin + 1, origin + 1 + ratio, ... and falls ratio / 2 edges later.
inline long divided_falls(double from, double to, double origin, int ratio)
{
    auto floor_div = [](long value, long divisor) {
        long quotient = value / divisor;
        if (value % divisor != 0 && (value < 0) != (divisor < 0)) --quotient;
        return quotient;
    };
    double fall = origin + 1.0 + ratio / 2;
    long low = long(std::floor(from - fall));
    long high = long(std::floor(to - fall));
    return floor_div(high, ratio) - floor_div(low, ratio);
}

// Whether the divided clock is high at a DCO phase
inline bool divided_high(double phase, double origin, int ratio)
{
    long edges = long(std::floor(phase) - origin);
    return edges >= 1 && (edges - 1) % ratio < ratio / 2;
}

} // namespace rinwin
