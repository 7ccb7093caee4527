# Bias: resistor sized for the wrong sheet resistance

## Cause

The first cell took res_high_po as a film of about 2 kohm/sq. The kit model gives 325 ohm/sq for the body plus a head of about 345 ohm·um, so the 1.41 x 4 um resistor came out near 1.2 kohm. The cell ran at about twice its current, ngate sat at 1.03 V, pgate at 0.14 V, and the supply current was 293 uA against the 200 uA budget.

## Fix

The resistor was sized from the model's body and head terms. It is now res_high_po_1p41 with L = 11.35 um, about 2.9 kohm at tt, and the units take 50.0 uA.

## Run

`signoff sim` of an operating-point probe deck (the bench's loads and units, `op` only) at tt, ss and ff, reading v(xdut.nsrc) and the unit currents.
