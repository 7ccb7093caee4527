# Oscillator core: bank switch nodes above the oxide rating

## Cause

The open bank switches had their nodes pulled to VDD through 40 kohm, so that their junctions
sat at the largest reverse bias. An open node follows its drain through the MIM almost fully,
and with a 1.56 V differential peak at ff it rose to VDD + 0.78 V (2.67 V) against a gate at
VSS, well past the 1.8 V devices' rating.

## Fix

The small inverter that biases each bit now takes its PMOS source from CT instead of VDD, so
an open node rests at CT (1.10 to 1.28 V) and peaks where the drains do (2.07 V at ff, the
same stress as the injection switch's gate to drain). Its swing still stays above VSS, so the
junctions do not conduct.

## Run

Found by reading the ff transient of osc-amplitude.md (drain maximum 2.07 V, schematic).
No row covers it.
