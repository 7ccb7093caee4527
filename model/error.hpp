// ------------------------------------------------------------------------
// error.hpp    failure raised by the phase-domain model
// ------------------------------------------------------------------------
#pragma once

#include <stdexcept>

namespace ilcm::model {

class ModelError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

}  // namespace ilcm::model
