# DAC: full-scale step settles in 89 to 150 ns, against 10 ns

## 1. Cause

The core's 20 kohm and 1 pF filter draws (VFB - VFBI)/20 kohm while it charges, up to 28 uA on a full-scale step. The source follower's output resistance is about 4 kohm, so VFB sits up to 90 mV away from its level and follows the filter's 24 ns time constant down to half a code (3 to 6 mV). Half a code needs an output resistance near 200 ohm.

## 2. Fix

A flipped follower was tried: one follower unit at a fixed 6 uA, a shunt LVT nfet driven from its drain, a 60 uA pull-up and 1 pF on the shunt's gate, for an output resistance of a few tens of ohms. Its operating point failed at every corner (VFB run to 48 and 124 V by Newton with both transistors off), so the five-unit source follower was kept. A plain follower of 200 ohm would need about 300 uA. The requirement stays unmet. A one-code step, which is what the tracking loop makes, settles at VFB in 2.7 to 4.7 ns.

## 3. Run

Schematic. `signoff sim signoff/ilcm.toml dac` at tt, ss, ff, at ss with `--at temp=-40` and at ff with `--at temp=105 --at vdd=1.71`: dac.settle_fs_ns 118.9, 145.2, 92.1, 150 (the end of the window, not settled) and 89.0 ns. The flipped follower was run in private op decks only.
