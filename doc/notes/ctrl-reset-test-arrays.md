# Control: false unknown outputs in the reset test under Icarus

## 1. Cause

The first form of `rtl/tb/ilcm_ctrl_reset_tb.sv` gathered each case's
outputs in an unpacked array of packed vectors, assigned from the generate
loop, and named the bits in an unpacked array of strings filled by a task.
Under Icarus 13.0 it reported LOR of the case with CK4 running as unknown
at 830 ns, the first check, while a probe of the same instance read LOR as
0 and all 56 output bits as known at that time. The names read back empty.
The cause inside Icarus was not isolated.

## 2. Fix

The outputs of all cases are one packed vector, the unknown marks are a
second one, and the names come from functions. The bench then reported no
unknown bit with the stand-in top, and it reported `pol` unknown in all
three cases when the stand-in left `pol` without a reset, so it still sees
a real unknown.

## 3. Run

`make test-ctrl` with the control core's top in a scratch tree (RTL
simulation, Icarus 13.0): `unknown_outputs = 0`.
