# DAC: code 32 moved 0.2 V with BAND

## Cause

In the first follower version the pin was fed from the replica node through a diode-connected copy of the follower. The pin current was the difference between the top and bottom string currents, and that difference went straight into the replica branch, whose foot resistor gave it about 80 kohm. The BAND-weighted cells at the two ends did not match (narrow pfet and nfet cells at L = 1), the difference changed by 1.4 uA from band 0 to band 15, and VFB at code 32 moved from 1.28 V to 1.54 V.

## Fix

The replica node now drives only an amplifier gate. An OTA compares it with the source of the follower copy and drives the pin through an NMOS follower, so differences in the string currents are taken by the pin driver and do not reach the reference. VFB at code 32 now changes by less than 1 mV between bands.

## Run

An operating-point deck of the DAC with ilcm_bias at code 32, bands 0 and 15, at tt (`signoff sim`, schematic).
