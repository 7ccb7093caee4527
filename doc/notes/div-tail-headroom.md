# Divider: CML tail headroom at ss

## 1. Cause

With standard-threshold clock and data pairs and the clock biased at 0.6 to 0.7 VDD, the clock pair needed about 0.9 V of gate-source voltage at ss, 105 C. The tail node sat at 0.30 to 0.35 V, below the 0.35 V saturation voltage of the L = 1 um tail mirror. The latch lost its current and gain, and at ss both outputs of the /2 settled at the same level, so the divider stopped.

## 2. Fix

The clock pair and both data pairs became nfet_01v8_lvt, and the clock bias was set to 0.72 VDD. The tail node now sits near 0.5 V at ss and the divider works to 6.0 GHz there.

## 3. Run

A scratch deck that wrote the latch outputs, tail and clock at ss, then benches/div.sp at ss, schematic.
