# DAC: VFB steps disturbed the reference through the pull-up

## Cause

The follower's pull-up (then 64 um wide) shared its gate node with the reference and string sources. A full-scale VFB step coupled through its drain-gate capacitance, moved that node, and the replica reference dropped by 9 mV and took about 20 ns to recover, which kept VFB outside half a code for the same time.

## Fix

The pull-up has its own bias branch (VPO). The branch feeding the precision sources (VPL) and its nfet counterpart (VNL) carry 200 fF MIM each. The reference no longer moves when VFB steps.

## Run

benches/dac.sp at tt (`signoff sim`, schematic) with the reference, pin and bias nodes written out.
