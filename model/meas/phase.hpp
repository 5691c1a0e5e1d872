// DCO phase against reference
#pragma once

#include <vector>

namespace meas {

struct Phase {
    std::vector<double> phase_s;
    double mean_last10_s = 0.0;
    double drift_last10_s = 0.0;
};

// Drop rising crossings closer than a quarter of the median interval to the last kept one
std::vector<double> drop_glitches(const std::vector<double>& edges);

// Signed offset of the nearest DCO edge from each reference edge, in [-T/2, T/2);
// positive means the DCO edge comes after the reference edge
Phase phase(const std::vector<double>& reference_edges, const std::vector<double>& dco_edges);

} // namespace meas
