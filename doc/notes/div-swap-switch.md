# Divider: clock swap switches

## 1. Cause

The first POL swap used transmission gates on the clock lines, biased at 0.6 VDD (1.08 V). There the NMOS half has about 0.7 V of gate drive against a body-raised threshold and the 2 um PMOS half about 0.5 V, so each gate was near 2.6 kohm. With about 25 fF on each clock line the clock at the latch gates lagged the tank by 40 ps and kept only 0.49 of its amplitude.

## 2. Fix

The clock lines were moved to 0.72 VDD and the swap was rebuilt from PMOS switches alone, first 6 um and then 12 um wide (see div-cold-switch). The clock at the gates now keeps about 0.75 of the tank swing and follows it within 15 ps at tt.

## 3. Run

benches/div.sp through `signoff sim` at tt, and a scratch deck that wrote the tank, clock and latch waveforms, schematic.
