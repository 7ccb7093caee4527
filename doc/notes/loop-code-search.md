# Loop: start code outside the lock range

## 1. Cause

The first loop run at tt on the rebuilt injection path slipped a cycle about
every 18 reference cycles. The tank phase against the pulse centre walked
by 3.5 to 4 ps a cycle from the first edge, lock was never reached, and BBI
had no edge after the step, so the bench failed. The start code came from
two tuning runs, code 32 (+0.108%) and the code its error predicted with a
slope of 0.033% a code (code 35, -0.092%). The knob now steps about 0.067%
a code through the DAC, so the prediction overshot. The injection bench at
the same band gives a lock range of 0.061% on the low side, below the
-0.092% the core was started at.

## 2. Fix

A third tuning run at 200 steps a cycle takes the code predicted from the
two measured points, and the code nearest 16 fref of the three is kept.
The lock range of the injection path, 0.043 to 0.13% over the corners, is
smaller than the plan's 0.3% stretch row, which stays open.

## 3. Run

`signoff sim signoff/ilcm.toml loop --corner tt` on the schematic before
the divider revision was merged, 38 reference cycles: band 6, code 35,
spur -28.7 dBc, dj 11.9 ps, locked = 0, 2,854 s of ngspice CPU.
