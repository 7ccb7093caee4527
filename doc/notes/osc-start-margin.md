# Oscillator core: start margin below 2 at the low band

## 1. Cause

The first sizing (LVT pair W = 80, L = 0.15, fixed Cf 180 fF, knob section 360 fF in
series) gave a start margin of 1.83 at tt on band 15 with VFB at 1.1 V, where the knob
switch is half on. Three losses stacked up: k was only 0.48 to 0.52, the pair's own gds was
0.74 mS a device (gds/2 is a third of the tank's loss), and the knob section in transition is
a series R-C branch whose conductance peaks at ωC/2 when ωRC = 1 (0.36 mS here). After the
second sizing (pair W = 120, L = 0.18, fixed Cf 450 fF, section 240 fF) the margin was 2.49 at
tt but 2.01 to 2.03 at ss, where the coil's loss is highest (3.36 GHz) and gm is lowest.

## 2. Fix

A loss sweep at ss (one change at a time) showed the bank switches as the next term: at band
15 all four are on and their on-resistance at 105 C cost 11%. The bank switches were made
three times wider (6, 12, 24 and 48 um) and the gate feed resistors went from 5 to 10 kohm.
With the knob section later raised to 300 fF for reach, the osc bench gives 2.72 at tt, 2.26
at ss and 3.22 at ff, and 3.21 and 2.18 at the slow-cold and fast-hot-low crossings.
A wider pair at a lower tail current was tried to cut the amplitude, and it lowered the ss
margin to 1.77 at 1.35 mA (W = 180) because the extra gate capacitance pushes the tank
frequency down where the coil loses more.

## 3. Run

A private AC margin sweep (bands 0 and 15, VFB 0.8 to 1.5 V from a DC source, one change
at a time, schematic, ss and tt), then the osc bench at tt, ss and ff.

With the band-following tail of osc-amplitude.md (0.89 mA on band 0 to 1.24 mA on band 15 at tt), the coupled coil and the retuned knob and bank, the osc bench gives 2.33 at tt and 2.09 at ss. Both minima sit at code 32, where the knob is in transition (band 15 at ss, band 4 at tt). The ss figure fell from 2.16 when the knob switches went from 50 to 60 um and the bank grew by 5%.
