# Oscillator core: amplitude above 1.0 V differential peak

## Cause

The tank was planned for a parallel loss of about 880 ohm. The coil alone gives 1.27 kohm at
4 GHz, and with the bank and knob losses the core runs at a differential peak of 1.07 to
1.43 V at tt with the 1.5 mA tail, 1.25 to 1.58 V at ff. The drains reach 2.07 V at ff.

## Fix

None kept. A 1.2 mA or 1.35 mA tail with a wider pair (W = 180 to 240) was tried to bring the
amplitude to about 1.1 V, and it took the ss start margin to 1.77 to 1.88 (AC runs), below the
specification's 2. The tail stays at 1.5 mA and the amplitude is listed as a deviation from
the plan, not a row. The p-well of the injection switch sits at CT, and its junctions conduct
only 6 to 14 uA on average at the largest swing (tt, ss, ff), so the swing is not clamped.

## Run

Private transients at tt, ss and ff (band 0, VFB 0.8 V, p-well current read through a
test copy of the core), the private AC margin sweep of osc-start-margin.md, and the osc bench
(amp_min_v, amp_max_v), schematic.
