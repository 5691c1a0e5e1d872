// Worst-case pick
#include "meas/worst.hpp"

#include "meas/reader.hpp"

#include <algorithm>

namespace meas {

double worst(const std::vector<double>& values, Pick pick)
{
    if (values.empty())
        throw Error("no values to pick from");
    return pick == Pick::max ? *std::max_element(values.begin(), values.end())
                             : *std::min_element(values.begin(), values.end());
}

} // namespace meas
