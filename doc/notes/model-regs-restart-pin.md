# Model: an unconnected output of the register block

## 1. Cause

ilcm_regs has an output restart_toggle that the instance in ilcm_ctrl does
not connect. Verilator reports PINMISSING at rtl/ilcm_ctrl.sv line 52 and
stops unless warnings are allowed.

## 2. Fix

The model's build Verilates with warnings printed but not fatal, so the
model still runs. Either the port must be connected in ilcm_ctrl (a
restart written through CTRL then has no effect yet) or removed from
ilcm_regs.

## 3. Status

The port is now connected in ilcm_ctrl, and lint-ctrl is clean. The
sequencer does not take the request yet, so a write of CTRL.RESTART has
no effect (pending key sequencer).
