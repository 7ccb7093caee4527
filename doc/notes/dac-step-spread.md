# DAC: steps 35% too large at ss from the resistor corner

## Cause

With one constant-gm current through the whole string, the span follows the res_high_po corner, which is +16% at ss and -15% at ff. The knob curves want the span about 4% wider at ss and 3% narrower at ff. Read against the core's knob sweeps, the DAC tables gave a largest step of 0.054% at ss for a least reach of 1.06%.

## Fix

The upper half of the string (codes 32 to 63, the steep part of the knob) now carries VBN divided by a res_high_po resistor, held by a small loop, so its span does not follow the resistor corner. The lower half keeps the constant-gm current. The largest predicted step is now 0.039% for the same reach.

## Run

benches/dac.sp at tt, ss and ff (`signoff sim`, schematic), the VFB tables read against the core's knob sweeps of the same corners.
