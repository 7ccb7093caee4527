// ------------------------------------------------------------------------
// tie.hpp    time-interval error against an ideal clock
// ------------------------------------------------------------------------
#pragma once

#include <vector>

namespace ilcm::measure {

// Error of each edge against an ideal clock at the given frequency whose
// phase is the least-squares fit, so the errors have zero mean. Late
// edges give positive errors.
std::vector<double> time_interval_error(const std::vector<double>& edges, double frequency);

double peak_to_peak(const std::vector<double>& values);

}  // namespace ilcm::measure
