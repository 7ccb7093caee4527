# Divider: highest-frequency check

## 1. Cause

The first check of the highest input frequency compared three /8 periods with 8/fin within 1%. The /8 period alternates by about 1% (15 ps at 4.4 GHz), because the next ripple stage loads div8 differently as it rises or falls. The check then failed on correct division at ff from 7.4 GHz and reported limits set by that alternation rather than by a missed edge. A failed measure inside the sweep also kept its previous value.

## 2. Fix

The tank steps up in frequency with its phase continuous, and each step is judged on three div4 periods and two div8 periods after its first 1.2 ns, within 3%. That clears the alternation and is well under one missed edge (25% on div4). Each measure starts from a value that fails, and the measures ta to tg are listed as may_fail, because they find nothing wherever the divider fails (see div-may-fail).

## 3. Run

benches/div.sp through `signoff sim` at tt, ss and ff, with the sweep printed point by point, and a scratch deck that printed successive /8 edges at 4.4 GHz, schematic.
