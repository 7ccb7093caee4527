// ------------------------------------------------------------------------
// frequency.hpp    mean frequency from crossing times
// ------------------------------------------------------------------------
#pragma once

#include <vector>

namespace ilcm::measure {

// (n - 1) / (t_last - t_first) over edges of one direction
double mean_frequency(const std::vector<double>& edges);

}  // namespace ilcm::measure
