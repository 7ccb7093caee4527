// ------------------------------------------------------------------------
// crossings.hpp    level crossings by linear interpolation
// ------------------------------------------------------------------------
#pragma once

#include <vector>

namespace ilcm::measure {

enum class Edge { rising, falling };

// Times in [from, to] at which value passes level in the given direction.
std::vector<double> crossings(const std::vector<double>& time,
                              const std::vector<double>& value,
                              double level, Edge edge,
                              double from, double to);

}  // namespace ilcm::measure
