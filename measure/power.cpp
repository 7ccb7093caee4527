// ------------------------------------------------------------------------
// power.cpp    mean supply power over a window
// ------------------------------------------------------------------------
#include "power.hpp"

#include "error.hpp"

#include <algorithm>
#include <string>

namespace ilcm::measure {

namespace {

double interpolate(const std::vector<double>& time, const std::vector<double>& value,
                   std::size_t i, double t)
{
    return value[i] + (t - time[i]) / (time[i + 1] - time[i]) * (value[i + 1] - value[i]);
}

}  // namespace

double time_average(const std::vector<double>& time, const std::vector<double>& value,
                    double from, double to)
{
    if (time.size() != value.size() || time.size() < 2)
        throw MeasureError("average: time and value must match and hold two samples");
    if (!(to > from))
        throw MeasureError("average: empty window");
    // A window that ends on the last sample can miss it by rounding, so
    // ends within a part in 1e9 of the window are clamped.
    const double slack = 1e-9 * (to - from);
    if (from < time.front() && from >= time.front() - slack)
        from = time.front();
    if (to > time.back() && to <= time.back() + slack)
        to = time.back();
    if (from < time.front() || to > time.back())
        throw MeasureError("average: window " + std::to_string(from) + " s to "
                           + std::to_string(to) + " s lies outside the waveform ("
                           + std::to_string(time.front()) + " s to "
                           + std::to_string(time.back()) + " s)");

    double area = 0.0;
    for (std::size_t i = 0; i + 1 < time.size(); ++i) {
        const double left = std::max(time[i], from);
        const double right = std::min(time[i + 1], to);
        if (right <= left)
            continue;
        const double a = interpolate(time, value, i, left);
        const double b = interpolate(time, value, i, right);
        area += 0.5 * (a + b) * (right - left);
    }
    return area / (to - from);
}

double delivered_power(const std::vector<double>& time, const std::vector<double>& current,
                       double vdd, double from, double to)
{
    return -vdd * time_average(time, current, from, to);
}

}  // namespace ilcm::measure
