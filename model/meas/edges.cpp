// Edge crossings and frequency
#include "meas/edges.hpp"

#include "meas/reader.hpp"

#include <string>

namespace meas {

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Slope slope, Window window)
{
    if (time.size() != value.size())
        throw Error("time and signal lengths differ");

    // A sample sitting exactly on the level counts once, on the step that reaches it.
    std::vector<double> result;
    for (std::size_t i = 1; i < time.size(); ++i) {
        const double before = value[i - 1];
        const double after = value[i];
        const bool hit = slope == Slope::rising ? (before < level && after >= level)
                                                : (before > level && after <= level);
        if (!hit)
            continue;

        // Interpolate between the two samples
        const double t = time[i - 1] + (level - before) * (time[i] - time[i - 1]) / (after - before);
        if (t >= window.from && t <= window.to)
            result.push_back(t);
    }
    return result;
}

Frequency frequency(const std::vector<double>& time, const std::vector<double>& value,
                    double level, Window window)
{
    const auto edges = crossings(time, value, level, Slope::rising, window);
    if (edges.size() < 3)
        throw Error("only " + std::to_string(edges.size()) +
                    " rising crossings in the window, need at least 3");

    // Average the period over the whole window
    Frequency result;
    result.periods = static_cast<int>(edges.size()) - 1;
    const double period = (edges.back() - edges.front()) / result.periods;
    result.freq_hz = 1.0 / period;
    return result;
}

} // namespace meas
