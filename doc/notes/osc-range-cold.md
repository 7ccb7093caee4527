# Oscillator core: top of the range at slow and cold

## 1. Cause

At the slow-cold crossing (ss, 1.71 V, -40 C, caps high, coil 1.03) the highest frequency
was 4.068 GHz against the specification's 4.1 GHz, though ss at 105 C reached 4.139 GHz. CT
falls to 0.92 V there because the centre-tap PMOS diode's threshold rises in the cold, so
the drains sit lower and their junctions add capacitance.

## 2. Fix

The fixed tank MIM went from 72 to 58 fF a side, which moves every band up by about 1%. The
slow-cold crossing now reaches 4.118 GHz, and the fast corner's lowest frequency is 3.869 GHz
against the 3.9 GHz limit. Both margins are now under 1%, so the next change of tank
capacitance (layout extraction in particular) must be checked at both.

## 3. Run

`signoff sim CONFIG osc --corner NAME` on benches/osc.sh (schematic) with a private
configuration that adds the corners ss_cold (ss, 1.71 V, -40 C, res and cap high, fref
256.25 MHz, coil_scale 1.03) and ff_hot_low (ff, 1.71 V, 105 C, res and cap low, fref
243.75 MHz, coil_scale 0.97), before and after the change, then tt, ss and ff again.

The retune that followed the amplitude fix (osc-bank-step.md) changed the bank, the knob and the fixed MIM (now 90 fF a side), and the two crossings above were not run again after it.
