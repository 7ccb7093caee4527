// ------------------------------------------------------------------------
// verilated_control.hpp    ilcm_ctrl through Verilator
// ------------------------------------------------------------------------
#pragma once

#include "control.hpp"

#include <memory>

namespace ilcm::model {

class VerilatedControl : public Control {
public:
    VerilatedControl();
    ~VerilatedControl() override;

    ControlOutputs evaluate(const ControlInputs& inputs) override;

private:
    struct Design;
    std::unique_ptr<Design> design_;
};

}  // namespace ilcm::model
