# DAC: string floated on its pin and settled in 30 to 40 ns

## Cause

The first string was fed by a current source at each end and held at code 32 by a diode-connected replica of the knob switch. The diode can only sink, so the only low-impedance point of the string held in one direction. Each code change coupled charge from the tree gates into the taps, the whole string moved by up to 0.12 V, and it crept back at the rate of the end currents. With the tree in series, the output resistance was 25 to 54 kohm, and VFB took 30 to 40 ns to come within half a code.

## Fix

The pin at T32 is now driven by an NMOS follower inside a loop that holds it on the replica reference, with a 20 uA sink so it can pull both ways. VFB is taken through a PMOS source follower, so the tree drives a single gate and the knob's load never reaches the string. One-code steps now settle in 2.0 to 3.7 ns at tt, ss and ff.

## Run

benches/dac.sp through `signoff sim` at tt, ss and ff (schematic), with the tap, pin and reference nodes written out for inspection.
