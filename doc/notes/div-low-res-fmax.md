# Divider: highest frequency with low resistance

## 1. Cause

With 2.6 kohm loads the CML swing fell to 0.34 V where the poly resistance is low. At ss process with low resistance and 105 C, the converter no longer switched fully, its output pulses shortened, and the first TSPC stage lost edges from 4.8 GHz (div4 ran at /7). The divider's highest correct input frequency there was 4.7 GHz, close to the top band.

## 2. Fix

The loads became 3.2 kohm (0.48 V swing at tt, 0.41 V at low resistance). The crossing now divides correctly to 5.4 GHz, and ss to 6.0 GHz. The testbench feeds VBN from a fixed 50 uA, while the constant-gm bias raises the current where the resistance is low, so the figure at that crossing is pessimistic.

## 3. Run

benches/div.sp through `signoff sim` at a private crossing corner (ss, 1.71 V, 105 C, res and cap low, fref 256.25 MHz), and a scratch deck that checked the ratio of each stage at 4.4, 4.8 and 5.2 GHz, schematic.
