# Oscillator bench: start from a kick, not from .ic

## 1. Cause

The first transients started from `.ic` on OUTP and OUTN at a tank peak (1.75 V and
0.65 V). The operating point then charges every AC-coupled node against a drain that is
0.5 V away from its mean, so the knob switch nodes (KXP, KYP and their mirrors) began about
0.4 V off their bias. They return through 50 kohm with a 50 ns time constant. The counted
frequency drifted by 0.14% between 6 ns and 30 ns at band 0 (tt), more than four DAC codes,
and the first knob tables handed to the DAC read 0.2 to 0.5% high.

## 2. Fix

Each transient now starts at the operating point and a differential current kick of 7 mA for
40 ps (about 1 V across the tank) sets it going. Every AC-coupled node keeps its own charge.
The frequency counted over 25 periods from 4 ns moves by less than 0.02% up to 30 ns. The
knob tables were regenerated with the kick.

## 3. Run

A private 40 ns transient (core, coil, 20 + 20 fF loads a side, VFB 1.3 V, bands 0 and 15,
windows of 25 periods from 2 to 30 ns), schematic, tt, once with `.ic` and once with the kick.
