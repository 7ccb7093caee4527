# Loop: the start is not at rest

## 1. Cause

A loop run with no step (`make rest`, LOOP_REST=1) runs the loop bench's
41 reference cycles with the step set to zero and prints how far the lane's
phase still moves over the last 16 cycles, with the mean of each slow node
over the last reference cycle and its change over those 16 cycles. The
plan asks for less than 0.01 ps a cycle. The figures are given in the
following table (schematic).

| Figure | ss | ff |
|---|---|---|
| largest phase change a cycle | 0.163 ps | 0.020 ps |
| mean phase change a cycle | +0.093 ps | +0.012 ps |
| core gate bias GP, change | +0.81 mV (1.063 V) | -0.12 mV (0.980 V) |
| core tail, change | +0.51 mV (0.474 V) | -0.08 mV (0.479 V) |
| knob VFB, change | -0.09 mV (1.100 V) | -0.15 mV (1.243 V) |
| divider clock bias, change | -0.13 mV | -0.18 mV |
| CKS replica input repa, change | +0.42 mV | +0.03 mV |
| VPW, CT, VBN, VBP, DAC REP, change | under 0.06 mV | under 0.01 mV |

At ss the core's gate bias is the slow node. Its mean over a reference
cycle rises from 1.046 V on the first cycle to 1.063 V on the last, with
increments that shrink by about 0.88 a cycle (a time constant near 30 ns),
and the tail follows it from 0.429 to 0.474 V while the tank's
differential peak falls from 0.811 to 0.794 V. The held operating point
puts the gate bias where it sits without the swing, and the swing moves
its mean. At ff the gate bias settles within about 12 cycles, and the knob
voltage VFB still falls by about 15 uV a cycle from cycle 12 on. By
estimate, at a knob gain of 8.5 %/V and beta 0.23 that alone moves the
rest by about 0.02 ps a cycle, the size of the creep.

## 2. Fix

Not built yet. The gate bias, the tail and the amplitude must start at
their values with the swing, for example from a free-running run whose
settle is long enough to extrapolate, and the source of the knob's drift
at ff must be found in the DAC's settle.

## 3. Run

`make rest` on this revision, `signoff sim signoff/ilcm.toml loop --corner
ss,ff -j 2` with LOOP_REST=1, schematic, 40 minutes for both corners. ss
started at band 0, code 30 and ff at band 15, code 39. The node means were
read from each run's waveform, one reference cycle at a time. The CKS
replica's input was still held at its running mean until the first edge
in these runs.
