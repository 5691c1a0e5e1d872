// DCO phase against reference
#pragma once

#include <vector>

namespace meas {

struct Phase {
    std::vector<double> phase_s;
    double mean_last10_s = 0.0;
    double drift_last10_s = 0.0;
};

// Positive phase means the DCO edge comes after the reference edge
Phase phase(const std::vector<double>& reference_edges, const std::vector<double>& dco_edges);

} // namespace meas
