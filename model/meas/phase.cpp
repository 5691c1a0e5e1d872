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

double median(std::vector<double> values)
{
    std::sort(values.begin(), values.end());
    return values[values.size() / 2];
}

} // namespace

std::vector<double> drop_glitches(const std::vector<double>& edges)
{
    if (edges.size() < 3)
        return edges;
    std::vector<double> intervals;
    for (std::size_t k = 1; k < edges.size(); ++k)
        intervals.push_back(edges[k] - edges[k - 1]);
    const double shortest = median(intervals) / 4;

    // Keep the first crossing of each edge, so a crossing that rings back over
    // the level a fraction of a period later is not a DCO edge.
    std::vector<double> kept{edges.front()};
    for (std::size_t k = 1; k < edges.size(); ++k)
        if (edges[k] - kept.back() >= shortest)
            kept.push_back(edges[k]);
    return kept;
}

Phase phase(const std::vector<double>& reference_edges, const std::vector<double>& dco_edges_in)
{
    constexpr std::size_t tail = 10;
    if (reference_edges.size() < tail)
        throw Error("only " + std::to_string(reference_edges.size()) +
                    " reference cycles, need at least 10");
    const auto dco_edges = drop_glitches(dco_edges_in);
    if (dco_edges.size() < 3)
        throw Error("only " + std::to_string(dco_edges.size()) + " DCO edges");

    Phase result;
    const std::size_t count = dco_edges.size();
    for (std::size_t k = 0; k < reference_edges.size(); ++k) {
        const double ref = reference_edges[k];
        const auto next_it = std::lower_bound(dco_edges.begin(), dco_edges.end(), ref);
        const std::size_t next = static_cast<std::size_t>(next_it - dco_edges.begin());

        // Require a DCO edge on both sides and one more period beside them
        if (next == 0 || next == count)
            throw Error(at(k + 1, ref) + " has no DCO edge on both sides");
        const std::size_t previous = next - 1;
        if (previous == 0 && next + 1 == count)
            throw Error(at(k + 1, ref) + ": too few DCO edges to know the DCO period");

        // The neighbouring periods must agree with the bracketing one, so a
        // stopped or skipping DCO, which widens the bracket, is caught.
        const double bracket = dco_edges[next] - dco_edges[previous];
        std::vector<double> neighbours;
        if (previous >= 1)
            neighbours.push_back(dco_edges[previous] - dco_edges[previous - 1]);
        if (next + 1 < count)
            neighbours.push_back(dco_edges[next + 1] - dco_edges[next]);
        for (double neighbour : neighbours)
            if (std::fabs(bracket - neighbour) > 0.25 * neighbour)
                throw Error(at(k + 1, ref) + " has no steady DCO period around it");

        // Take the nearest DCO edge and wrap into [-T/2, T/2)
        double offset = dco_edges[next] - ref;
        if (offset >= bracket / 2)
            offset = dco_edges[previous] - ref;
        result.phase_s.push_back(offset);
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
