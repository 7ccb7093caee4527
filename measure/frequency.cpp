// ------------------------------------------------------------------------
// frequency.cpp    mean frequency from crossing times
// ------------------------------------------------------------------------
#include "frequency.hpp"

#include "error.hpp"

#include <string>

namespace ilcm::measure {

double mean_frequency(const std::vector<double>& edges)
{
    if (edges.size() < 2)
        throw MeasureError("frequency: needs two crossings, found "
                           + std::to_string(edges.size()));

    const double span = edges.back() - edges.front();
    if (!(span > 0.0))
        throw MeasureError("frequency: crossings are not in time order");
    return static_cast<double>(edges.size() - 1) / span;
}

}  // namespace ilcm::measure
