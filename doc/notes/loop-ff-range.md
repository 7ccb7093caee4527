# Loop: the whole deck does not reach 3.9 GHz at ff

## 1. Cause

At ff the reference is 243.75 MHz, so the core must reach 3.900 GHz. The
loop bench's tuning runs on the whole top level read 3.9775 GHz at band 15,
code 32 and 3.9489 GHz at band 15, code 63, 1.25% above the target at the
lowest setting, while the osc bench read 3.841 GHz at ff (row range_low).

Two causes were found (osc-top-loads.md). The larger one is in the tuning
runs themselves. The whole deck has no direct operating point at ff, and the
200 ns transient fallback ends before the DAC settles (VFB 0.941 V at code 32
and 1.139 V at code 63, against 1.19 and 1.45 V) and in mid-oscillation, with
the knob's switch nodes up to 0.53 V off their bias. The 5 ns runs then read
the knob near its centre whatever the code. Started from its operating point
with VFB at the code's level, the whole top level runs at 3.834 GHz at band
15, code 63. The smaller cause is the osc bench's loads. The divider's input
weighs about 10 fF a side more than the bench's 20 fF and the buffer's about
6 fF less, so the bench read 0.3% high at ff on band 15 and 0.4% high at ss on
band 0, where range_high is set.

## 2. Fix

The osc bench now loads the tank with the lane buffer and a copy of the
divider's input stage, and agrees with the whole top level within 0.07% at
ff and 0.02% at ss. The core's fixed tank MIM went from 77 to 72 fF a side and
its tail from 18 to 21 units, which re-centres the range and restores the
start margin that the real loads take. The whole top level, started from
its operating point, now runs at 3.852 GHz at ff on band 15, code 63 and at
4.152 GHz at ss on band 0, code 0 (scratch, 200 steps a cycle, schematic).

The loop and injection benches' decks at ff started from the transient
fallback and read high (the injection bench's tuning deck 0.8% at band 15,
code 63, 3.8649 against 3.8343 GHz from the operating point). They now hold
their operating point at the levels of part decks and read within 0.03% of
it (loop-ff-op.md).

## 3. Run

`signoff sim signoff/ilcm.toml loop --corner ff`, tuning runs of the whole
top level at 200 steps a cycle, schematic. Scratch copies of the tuning deck
at band 15, code 63 with and without the DAC, and the osc bench at tt, ss
and ff (osc-top-loads.md), schematic.

In the CI run of the revision that holds CKS0 at its mean before the first
edge (before the core was re-centred), the ff loop bench stopped earlier: the
injection bench it calls fitted
pulses that covered only 66% of the half period, because its tuning runs
start from the same transient operating point and set the reference for a
core that reads high.
