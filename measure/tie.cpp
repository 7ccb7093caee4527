// ------------------------------------------------------------------------
// tie.cpp    time-interval error against an ideal clock
// ------------------------------------------------------------------------
#include "tie.hpp"

#include "error.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace ilcm::measure {

std::vector<double> time_interval_error(const std::vector<double>& edges, double frequency)
{
    if (edges.size() < 2)
        throw MeasureError("tie: needs two crossings, found " + std::to_string(edges.size()));
    if (!(frequency > 0.0))
        throw MeasureError("tie: frequency must be positive");

    // ideal edge index, counted from the first edge so a missing edge
    // keeps the rest in place
    const double period = 1.0 / frequency;
    std::vector<double> error(edges.size());
    for (std::size_t i = 0; i < edges.size(); ++i) {
        const double offset = edges[i] - edges.front();
        const double index = std::round(offset / period);
        error[i] = offset - index * period;
    }

    // least-squares phase
    double phase = 0.0;
    for (double e : error)
        phase += e;
    phase /= static_cast<double>(error.size());
    for (double& e : error)
        e -= phase;
    return error;
}

double peak_to_peak(const std::vector<double>& values)
{
    if (values.empty())
        throw MeasureError("peak_to_peak: no values");
    const auto [low, high] = std::minmax_element(values.begin(), values.end());
    return *high - *low;
}

}  // namespace ilcm::measure
