// TDC transfer figures
#include "meas/tdc.hpp"

#include <algorithm>
#include <cmath>
#include <optional>
#include <set>
#include <string>

namespace meas {

namespace {

// Place the edge where the code first reaches a value, halfway between the
// last sample below it and the first sample at or above it.
std::optional<double> first_reach(const std::vector<TdcSample>& samples, int code,
                                  bool& before_data)
{
    before_data = false;
    for (std::size_t i = 0; i < samples.size(); ++i) {
        if (samples[i].code < code)
            continue;
        if (i == 0) {
            before_data = true;
            return std::nullopt;
        }
        return 0.5 * (samples[i - 1].delay_s + samples[i].delay_s);
    }
    return std::nullopt;
}

std::string ps(double seconds)
{
    return std::to_string(seconds * 1e12) + " ps";
}

} // namespace

std::vector<TdcSample> tdc_samples_from_table(const Table& table)
{
    std::vector<TdcSample> samples;
    for (const auto& row : table) {
        if (row.size() != 2)
            throw Error("tdc row needs 2 fields");
        if (row[1] != std::floor(row[1]) || std::fabs(row[1]) > 1.0e6)
            throw Error("tdc code is not an integer: " + std::to_string(row[1]));
        samples.push_back({row[0], static_cast<int>(row[1])});
    }
    return samples;
}

Tdc tdc_transfer(std::vector<TdcSample> samples, int full_scale)
{
    if (full_scale < 2)
        throw Error("full scale must be at least 2");
    if (samples.empty())
        throw Error("no tdc samples");
    for (const auto& sample : samples)
        if (sample.code < 0 || sample.code > full_scale)
            throw Error("code " + std::to_string(sample.code) + " outside 0.." +
                        std::to_string(full_scale));

    // Sort by delay
    std::sort(samples.begin(), samples.end(), [](const TdcSample& a, const TdcSample& b) {
        return a.delay_s < b.delay_s || (a.delay_s == b.delay_s && a.code < b.code);
    });

    // Check monotonicity and count codes
    Tdc result;
    std::set<int> seen;
    for (std::size_t i = 0; i < samples.size(); ++i) {
        seen.insert(samples[i].code);
        if (i == 0)
            continue;
        const bool same_delay = samples[i].delay_s == samples[i - 1].delay_s;
        if (samples[i].code < samples[i - 1].code ||
            (same_delay && samples[i].code != samples[i - 1].code))
            result.monotonic = false;
    }
    result.codes_seen = static_cast<int>(seen.size());

    // Locate code edges
    std::vector<std::optional<double>> edge(full_scale + 1);
    std::vector<bool> before_data(full_scale + 1, false);
    for (int code = 1; code <= full_scale; ++code) {
        bool early = false;
        edge[code] = first_reach(samples, code, early);
        before_data[code] = early;
    }

    // Fit edge delay against code over unsaturated codes
    double n = 0.0, sum_x = 0.0, sum_y = 0.0, sum_xx = 0.0, sum_xy = 0.0;
    for (int code = 1; code < full_scale; ++code) {
        if (!edge[code])
            continue;
        const double x = code;
        const double y = *edge[code];
        n += 1.0;
        sum_x += x;
        sum_y += y;
        sum_xx += x * x;
        sum_xy += x * y;
    }
    const double denominator = n * sum_xx - sum_x * sum_x;
    if (n < 2.0 || denominator <= 0.0)
        throw Error("fewer than two code edges seen, cannot fit the LSB");
    result.tau_s = (n * sum_xy - sum_x * sum_y) / denominator;
    if (!(result.tau_s > 0.0))
        throw Error("fitted LSB is not positive: " + ps(result.tau_s));
    const double intercept = (sum_y - result.tau_s * sum_x) / n;
    result.offset_s = -intercept;

    // Measure the unsaturated span
    if (before_data[full_scale])
        throw Error("code is at full scale already at the first delay");
    if (!edge[full_scale])
        throw Error("code never reaches full scale " + std::to_string(full_scale));
    double leave_zero = 0.0;
    if (edge[1]) {
        leave_zero = std::max(0.0, *edge[1]);
    } else if (samples.front().delay_s > 0.0) {
        throw Error("code is above 0 already at the first delay " + ps(samples.front().delay_s) +
                    ", cannot place the stop offset");
    }
    result.range_s = *edge[full_scale] - leave_zero;

    // Find the worst code width
    bool any_width = false;
    for (int code = 1; code < full_scale; ++code) {
        if (!edge[code] || !edge[code + 1])
            continue;
        any_width = true;
        const double width = *edge[code + 1] - *edge[code];
        result.dnl_max_lsb = std::max(result.dnl_max_lsb, std::fabs(width / result.tau_s - 1.0));
    }
    if (!any_width)
        throw Error("no inner code with both edges seen");
    return result;
}

} // namespace meas
