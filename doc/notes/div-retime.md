# Divider: D16I taken from the ripple counter

## 1. Cause

D16I first came straight from the third ripple stage, three flip-flops after the converter, and D16Q from a flip-flop clocked on the falling /8 edge. The D16I node also carried that flip-flop's data input and the /32 stage's clock, whose charge depended on where in their own cycle they were. The replica then had to copy three stages with loads that changed with the input frequency, and at ss the CKS mismatch moved by 2.2 ps in the last stage alone between 3.0 and 4.1 GHz. D16Q lagged D16I by 872 ps at tt instead of 1000 ps.

## 2. Fix

D16I and D16Q are retimed on div4 by two flip-flops, the second fed with the inverse of D16I, so D16Q follows exactly one div4 period (four output periods) later. The ripple settles within two stages of a div4 edge and the next edge samples it. The replica copies two stages instead of four, D16I and CKS carry only the sampler and one inverter each, and D16Q now lags by 997, 971 and 1023 ps at tt, ss and ff, against 1000, 976 and 1026 ps ideal.

## 3. Run

The stage timing deck at ss with the tank at 3.0, 3.5 and 4.1 GHz, then benches/div.sp at tt, ss and ff, schematic.
