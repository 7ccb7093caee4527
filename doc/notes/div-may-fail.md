# Divider: void runs from the frequency search

## 1. Cause

The divider testbench steps the tank frequency up until the /4 and /8 periods leave their ideal by more than 3%. Above the limit the /4 stops toggling, so the period measures of that step find no crossing. A failed measure that other lines read voids a run under signoff, and none of them was declared, so every `signoff sim` of the div bench ended void at tt, ss and ff.

## 2. Fix

Each measure of the search starts from a failing value, so that one which finds nothing fails its step instead of passing it. The seven measures of the search (ta to tg) are listed under may_fail in the div bench's entry of signoff/ilcm.toml. Every other measure of the bench must still find its crossing.

## 3. Run

benches/div.sp through `signoff sim signoff/ilcm.toml div` at tt, ss and ff, schematic.
