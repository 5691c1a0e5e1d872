// DCO phase against reference
#include "meas/phase.hpp"

#include "meas/reader.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace meas {

namespace {

std::string at(std::size_t cycle, double time)
{
    char text[96];
    std::snprintf(text, sizeof text, "reference edge %zu at %.12g s", cycle, time);
    return text;
}

} // namespace

Phase phase(const std::vector<double>& reference_edges, const std::vector<double>& dco_edges)
{
    constexpr std::size_t tail = 10;
    if (reference_edges.size() < tail)
        throw Error("only " + std::to_string(reference_edges.size()) +
                    " reference cycles, need at least 10");

    Phase result;
    const std::size_t count = dco_edges.size();
    for (std::size_t k = 0; k < reference_edges.size(); ++k) {
        const double ref = reference_edges[k];
        const auto next_it = std::lower_bound(dco_edges.begin(), dco_edges.end(), ref);
        const std::size_t next = static_cast<std::size_t>(next_it - dco_edges.begin());

        // Take a coincident DCO edge as it is
        if (next < count && dco_edges[next] == ref) {
            result.phase_s.push_back(0.0);
            continue;
        }

        // Require DCO edges on both sides
        if (next == 0 || next == count)
            throw Error(at(k + 1, ref) + " has no DCO edge on both sides");
        const std::size_t previous = next - 1;

        // The local DCO period comes from the neighbouring pairs, so a stopped or
        // skipping DCO, which widens the bracket itself, is caught.
        double period = 0.0;
        if (previous >= 1)
            period = std::max(period, dco_edges[previous] - dco_edges[previous - 1]);
        if (next + 1 < count)
            period = std::max(period, dco_edges[next + 1] - dco_edges[next]);
        if (period <= 0.0)
            throw Error(at(k + 1, ref) + ": too few DCO edges to know the DCO period");

        const double early = ref - dco_edges[previous];
        const double late = dco_edges[next] - ref;
        if (early > period || late > period)
            throw Error(at(k + 1, ref) + " has no DCO edge within one DCO period on both sides");

        // Pick the nearest DCO edge
        result.phase_s.push_back(late < early ? late : -early);
    }

    // Summarise the last ten cycles
    const auto first = result.phase_s.end() - tail;
    double sum = 0.0;
    for (auto it = first; it != result.phase_s.end(); ++it)
        sum += *it;
    result.mean_last10_s = sum / tail;
    result.drift_last10_s = result.phase_s.back() - *first;
    return result;
}

} // namespace meas
