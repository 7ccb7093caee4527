// ------------------------------------------------------------------------
// duty.cpp    duty cycle from rising and falling crossings
// ------------------------------------------------------------------------
#include "duty.hpp"

#include "error.hpp"

#include <algorithm>
#include <string>

namespace ilcm::measure {

double duty_cycle_pct(const std::vector<double>& rising, const std::vector<double>& falling)
{
    double sum = 0.0;
    int periods = 0;
    for (std::size_t i = 0; i + 1 < rising.size(); ++i) {
        const double start = rising[i];
        const double end = rising[i + 1];
        const auto fall = std::upper_bound(falling.begin(), falling.end(), start);
        if (fall == falling.end() || *fall >= end)
            throw MeasureError("duty: no falling crossing between rising crossings at "
                               + std::to_string(start) + " s and " + std::to_string(end) + " s");
        sum += (*fall - start) / (end - start);
        ++periods;
    }

    if (periods == 0)
        throw MeasureError("duty: needs one whole period, found "
                           + std::to_string(rising.size()) + " rising crossings");
    return 100.0 * sum / periods;
}

}  // namespace ilcm::measure
