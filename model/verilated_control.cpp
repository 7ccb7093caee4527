// ------------------------------------------------------------------------
// verilated_control.cpp    ilcm_ctrl through Verilator
// ------------------------------------------------------------------------
#include "verilated_control.hpp"

#include "Vilcm_ctrl.h"
#include "verilated.h"

namespace ilcm::model {

struct VerilatedControl::Design {
    VerilatedContext context;
    Vilcm_ctrl       top{&context};
};

VerilatedControl::VerilatedControl() : design_(std::make_unique<Design>())
{
    design_->context.fatalOnError(true);
}

VerilatedControl::~VerilatedControl()
{
    design_->top.final();
}

ControlOutputs VerilatedControl::evaluate(const ControlInputs& inputs)
{
    Vilcm_ctrl& top = design_->top;
    top.ck4     = inputs.ck4;
    top.d64     = inputs.d64;
    top.pclk    = inputs.pclk;
    top.rst_n   = inputs.rst_n;
    top.bbi     = inputs.bbi;
    top.bbq     = inputs.bbq;
    top.psel    = inputs.psel;
    top.penable = inputs.penable;
    top.pwrite  = inputs.pwrite;
    top.paddr   = inputs.paddr;
    top.pwdata  = inputs.pwdata;
    top.eval();

    ControlOutputs outputs;
    outputs.band    = top.band;
    outputs.code    = top.code;
    outputs.trim    = top.trim;
    outputs.injen   = top.injen;
    outputs.pol     = top.pol;
    outputs.slip    = top.slip;
    outputs.byp     = top.byp;
    outputs.lock    = top.lock;
    outputs.lor     = top.lor;
    outputs.prdata  = top.prdata;
    outputs.pready  = top.pready;
    outputs.pslverr = top.pslverr;
    return outputs;
}

}  // namespace ilcm::model
