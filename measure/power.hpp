// ------------------------------------------------------------------------
// power.hpp    mean supply power over a window
// ------------------------------------------------------------------------
#pragma once

#include <vector>

namespace ilcm::measure {

// Mean of value over [from, to], trapezoidal on the sample grid, with the
// window ends interpolated.
double time_average(const std::vector<double>& time, const std::vector<double>& value,
                    double from, double to);

// Power delivered by a supply of voltage vdd. The current is ngspice's
// i(Vsupply), which flows into the source's positive node and so is
// negative while the source delivers, so the sign is turned here and a
// delivering supply gives a positive power.
double delivered_power(const std::vector<double>& time, const std::vector<double>& current,
                       double vdd, double from, double to);

}  // namespace ilcm::measure
