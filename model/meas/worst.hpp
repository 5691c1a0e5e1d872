// Worst-case pick
#pragma once

#include <vector>

namespace meas {

enum class Pick { max, min };

double worst(const std::vector<double>& values, Pick pick);

} // namespace meas
