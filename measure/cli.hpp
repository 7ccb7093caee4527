// ------------------------------------------------------------------------
// cli.hpp    ilcm_measure command line
// ------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace ilcm::measure {

// Exit status: 0 for figures printed, 1 for a measurement that failed,
// 2 for a bad command line. Figures go to out only when all succeed.
int run_cli(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}  // namespace ilcm::measure
