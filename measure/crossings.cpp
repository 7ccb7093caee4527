// ------------------------------------------------------------------------
// crossings.cpp    level crossings by linear interpolation
// ------------------------------------------------------------------------
#include "crossings.hpp"

#include "error.hpp"

#include <cstddef>

namespace ilcm::measure {

std::vector<double> crossings(const std::vector<double>& time,
                              const std::vector<double>& value,
                              double level, Edge edge,
                              double from, double to)
{
    if (time.size() != value.size())
        throw MeasureError("crossings: time and value differ in length");

    const int wanted = edge == Edge::rising ? 1 : -1;
    std::vector<double> result;

    // A run of samples exactly on the level is one crossing, placed at
    // the run's first sample, and a touch that turns back is none.
    std::size_t last = 0;
    int last_sign = 0;
    for (std::size_t i = 0; i < value.size(); ++i) {
        const double offset = value[i] - level;
        const int sign = (offset > 0.0) - (offset < 0.0);
        if (sign == 0)
            continue;

        if (last_sign != 0 && sign != last_sign && sign == wanted) {
            double t;
            if (last + 1 == i) {
                const double before = value[last] - level;
                t = time[last] + (time[i] - time[last]) * (-before) / (offset - before);
            } else {
                t = time[last + 1];
            }
            if (t >= from && t <= to)
                result.push_back(t);
        }
        last = i;
        last_sign = sign;
    }
    return result;
}

}  // namespace ilcm::measure
