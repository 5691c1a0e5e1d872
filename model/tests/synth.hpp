// Synthetic test waveforms
#pragma once

#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

namespace synth {

constexpr double pi = 3.14159265358979323846;

// Trapezoid wave with ramp midpoints at rise_at and fall_at, repeating every period
struct Pulse {
    double period = 1e-9;
    double rise_at = 0.1e-9;
    double fall_at = 0.4e-9;
    double ramp = 20e-12;
    double low = 0.0;
    double high = 0.7;

    double operator()(double t) const
    {
        const double p = std::fmod(std::fmod(t - rise_at + 0.5 * ramp, period) + period, period);
        const double width = std::fmod(std::fmod(fall_at - rise_at, period) + period, period);
        const double swing = high - low;
        if (p < ramp)
            return low + swing * p / ramp;
        if (p < width)
            return high;
        if (p < width + ramp)
            return high - swing * (p - width) / ramp;
        return low;
    }
};

inline std::vector<double> grid(double stop, double step)
{
    std::vector<double> time;
    for (std::size_t i = 0; i * step <= stop; ++i)
        time.push_back(i * step);
    return time;
}

template <class Shape>
std::vector<double> sample(const Shape& shape, const std::vector<double>& time)
{
    std::vector<double> value;
    value.reserve(time.size());
    for (double t : time)
        value.push_back(shape(t));
    return value;
}

inline std::vector<double> sine(const std::vector<double>& time, double freq_hz, double phase_rad)
{
    std::vector<double> value;
    value.reserve(time.size());
    for (double t : time)
        value.push_back(0.35 + 0.35 * std::sin(2.0 * pi * freq_hz * t + phase_rad));
    return value;
}

// Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames
inline void write_wrdata(const std::string& path, const std::vector<std::string>& names,
                         const std::vector<std::vector<double>>& columns)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw std::runtime_error("cannot write " + path);
    for (const auto& name : names)
        std::fprintf(file, " %-20s", name.c_str());
    std::fprintf(file, "\n");
    for (std::size_t row = 0; row < columns.front().size(); ++row) {
        for (const auto& column : columns)
            std::fprintf(file, " %.15e", column[row]);
        std::fprintf(file, "\n");
    }
    std::fclose(file);
}

} // namespace synth
