// ------------------------------------------------------------------------
// duty.hpp    duty cycle from rising and falling crossings
// ------------------------------------------------------------------------
#pragma once

#include <vector>

namespace ilcm::measure {

// Mean over whole periods (rising to next rising) of the high time over
// the period, in percent.
double duty_cycle_pct(const std::vector<double>& rising, const std::vector<double>& falling);

}  // namespace ilcm::measure
