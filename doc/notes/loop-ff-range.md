# Loop: the whole deck does not reach 3.9 GHz at ff

## 1. Cause

At ff the reference is 243.75 MHz, so the core must reach 3.900 GHz. The
loop bench's tuning runs on the whole top level read 3.9775 GHz at band 15,
code 32 and 3.9489 GHz at band 15, code 63, 1.25% above the target at the
lowest setting. The osc bench, with the core, coil and DAC alone and the
divider and buffer as 20 fF loads, reads 3.841 GHz at ff (row range_low,
met). Part of the gap is integration error, since the osc bench runs at 50
steps a cycle and reads up to 0.13% low. The rest, about 2.6%, is between
the osc bench's loads and the top level's (the divider's and buffer's real
inputs, the samplers' loads, the injection switch and its replica, the
wire loads), and is not analysed yet.

## 2. Fix

Not made. The osc bench must load the core as the top level does before
range_low can be trusted, and the bank or the fixed tank capacitance then
needs about 3% more at the low end.

## 3. Run

`signoff sim signoff/ilcm.toml loop --corner ff`, tuning runs of the whole
top level at 200 steps a cycle, schematic, against the osc bench at ff in
the CI run of the same revision.

In the CI run of the revision that holds CKS0 at its mean before the first
edge, the ff loop bench stopped earlier: the injection bench it calls fitted
pulses that covered only 66% of the half period, because its tuning runs
start from the same transient operating point and set the reference for a
core that reads high.
