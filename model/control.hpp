// ------------------------------------------------------------------------
// control.hpp    pins of ilcm_ctrl and a fixed-code stand-in
// ------------------------------------------------------------------------
#pragma once

#include <cstdint>

namespace ilcm::model {

struct ControlInputs {
    bool          ck4     = false;
    bool          d64     = false;
    bool          pclk    = false;
    bool          rst_n   = false;
    bool          bbi     = false;
    bool          bbq     = false;
    bool          psel    = false;
    bool          penable = false;
    bool          pwrite  = false;
    std::uint8_t  paddr   = 0;
    std::uint32_t pwdata  = 0;
};

struct ControlOutputs {
    int           band    = 0;
    int           code    = 0;
    int           trim    = 32;
    bool          injen   = false;
    bool          pol     = false;
    bool          slip    = false;
    bool          byp     = false;
    bool          lock    = false;
    bool          lor     = false;
    std::uint32_t prdata  = 0;
    bool          pready  = false;
    bool          pslverr = false;
};

// The simulator sets every input after each of its events and reads the
// outputs back, so an implementation sees clock levels, not edges.
class Control {
public:
    virtual ~Control() = default;
    virtual ControlOutputs evaluate(const ControlInputs& inputs) = 0;
};

// Holds band, code, trim and injection as set, for runs of the physics
// alone. Its APB reads return zero with PREADY high.
class FixedControl : public Control {
public:
    explicit FixedControl(const ControlOutputs& outputs) : outputs_(outputs)
    {
        outputs_.pready = true;
    }

    ControlOutputs& outputs() { return outputs_; }
    ControlOutputs evaluate(const ControlInputs&) override { return outputs_; }

private:
    ControlOutputs outputs_;
};

}  // namespace ilcm::model
