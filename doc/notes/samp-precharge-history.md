# Sampler: decision point depending on the clock's history

## Cause

Only op and on were precharged at first. The stack nodes x1, x2 and tail were left to recharge through the latch devices while clk was low, which takes longer than the 2 ns low phase, so the state at each decision depended on the previous decision and on the clock's low time. The testbench started every run from the DC operating point, where these nodes sit at their static level, and so did not see it. A check that ran two clock periods before the sampled edge put the flip at -4.07 ps against +0.91 ps from the DC start (tt, schematic). The offset would also have moved with the duty cycle of CKS, which follows that of REF.

## Fix

x1, x2 and tail are precharged to VDD with clk, like op and on (XR3 to XR5, W = 0.42 um), so every decision starts from the same state. The integration time grew by a few picoseconds and the pass device was resized for it. With two running periods before the sampled edge, the flip now agrees with the DC start within 0.03 ps at tt, ss and ff, which is what makes the testbench's single-edge runs valid.

## Run

Bisection of the D edge with two preceding CKS periods, in plain ngspice with the corner files that signoff uses, compared with case 0 of benches/samp.sp at tt, ss and ff.
