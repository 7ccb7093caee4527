// ------------------------------------------------------------------------
// error.hpp    failure raised by every measurement
// ------------------------------------------------------------------------
#pragma once

#include <stdexcept>

namespace ilcm::measure {

class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

}  // namespace ilcm::measure
