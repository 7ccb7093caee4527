# Divider: swap switches at ss, -40 C

## 1. Cause

At ss and -40 C the 6 um PMOS swap switches, with 1.23 V of gate drive, had a resistance that made the tank-to-clock stage 29 ps long against 17.5 ps in the replica. The replica sees a 60 ps edge and the divider a sine, so their responses to the same RC part, and the replica ran 11 ps early at that crossing (CKS mismatch -11.1 ps).

## 2. Fix

The switches and their copies in the replica are 12 um wide. The stage shortened to 23 ps, and the mismatch at ss, -40 C became -6.2 ps. The remaining error is the same difference between a sine and an edge through the switch, which grows as the switch weakens.

## 3. Run

The stage timing deck and benches/div.sp at a private crossing corner (ss, 1.71 V, -40 C, res and cap high), schematic.
