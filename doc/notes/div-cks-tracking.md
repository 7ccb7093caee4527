# Divider: CKS against D16I over the corners

## 1. Cause

CKS is CKS0 through a copy of the divider path, and the loop rests where the CKS edge meets the D16I edge. With the divider driven by a 1.0 V sine through 100 ohm, CKS0 by a 60 ps edge through 50 ohm, the bias from ilcm_bias and the sampler loads of the top level, the D16I edge minus the CKS edge (div.cks_offset_ps) is -3.33 ps at tt, -10.27 ps at ss, +1.75 ps at ff, -6.90 ps at ss with -40 C and -3.27 ps at ff with 105 C and 1.71 V, against an aim of about 1 ps around the tt value. The bench prints the difference stage by stage in the following table. The converter carries most of it. At ss with -40 C the swap switches and the latch add 12 ps the other way, the difference between a sine and an edge through a weak switch (div-cold-switch).

| Stage | tt (ps) | ss (ps) | ff (ps) | ss, -40 C (ps) | ff, 105 C, 1.71 V (ps) |
|---|---|---|---|---|---|
| Tank or CKS0 to the latch clocks | 1.30 | 1.21 | 1.60 | 8.07 | 0.87 |
| Latch | 1.59 | -0.01 | 3.01 | 4.08 | 0.32 |
| CML to CMOS converter | -7.76 | -12.04 | -4.19 | -21.22 | -5.67 |
| First flip-flop | 1.07 | -0.73 | 0.94 | 0.98 | 0.84 |
| Retiming flip-flop | 0.47 | 1.30 | 0.39 | 1.19 | 0.37 |
| div.cks_offset_ps | -3.33 | -10.27 | 1.75 | -6.90 | -3.27 |

The converter takes 250 to 270 ps at tt, longer than half a /2 period, so in the divider its output never settles between edges and each edge starts from a level set by the previous one. The copy switches once per reference period from a settled level. How far the two differ follows the converter's current and the load's speed, which is why it moves with the corner.

## 2. Fix

Not found within this run. The equal loads on D16I and CKS (div-sampler-load) are in place. The next steps are a converter fast enough to settle within a /2 half period at ss, or a copy whose converter sees the same history, for example by running the copy's latch at the /2 rate for a few cycles before each CKS0 edge.

## 3. Run

benches/div.sp through `signoff sim signoff/ilcm.toml div` at tt, ss and ff, at ss with `--at temp=-40`, and at ff with `--at temp=105 --at vdd=1.71`, schematic.
