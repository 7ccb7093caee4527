# Oscillator core: bank switch nodes above the oxide rating

## 1. Cause

The open bank switches had their nodes pulled to VDD through 40 kohm, so that their junctions
sat at the largest reverse bias. An open node follows its drain through the MIM almost fully,
and with a 1.56 V differential peak at ff it rose to VDD + 0.78 V (2.67 V) against a gate at
VSS, well past the 1.8 V devices' rating.

## 2. Fix

The small inverter that biases each bit now takes its PMOS source from CT instead of VDD, so
an open node rests at CT (1.10 to 1.28 V) and peaks where the drains do (2.07 V at ff, the
same stress as the injection switch's gate to drain). Its swing still stays above VSS, so the
junctions do not conduct.

## 3. Run

Found by reading the ff transient of osc-amplitude.md (drain maximum 2.07 V, schematic).
No row covers it. The osc bench now prints max_oxide_v and max_junction_fwd_v over every
device of the core, and with the amplitude fix the open nodes peak about 0.5 V above CT.
