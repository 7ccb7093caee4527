# Oscillator core: knob reach short through the DAC

## Cause

With a 240 fF knob section the osc bench read fine_span 0.94% at ss and 0.98% at ff against
the specification's 1.0%. The knob moves the frequency by 2.6% at ss on band 15 over the whole
VFB range, but it is flat below about 0.6 V, and the DAC's codes covered 0.68 to about 1.5 V
with code 32 off the middle of the frequency span (0.94% above, 1.2% below at ss).

## Fix

The section went to 300 fF in series (595 fF MIM each side of the switch) with the switch
widened from 40 to 50 um to keep its resistance against the section's reactance, and the fixed
tank MIM was cut to hold the band plan. The knob now spans 3.1% at ss on band 15 between 0.68
and 1.71 V. The start margin at ss fell by about 3% for it. Through the DAC the bench reads
fine_span 1.11% at tt, 1.07% at ss and 1.06% at ff.

## Run

`signoff sim CONFIG osc --corner tt|ss|ff` on benches/osc.sh (schematic), and private
transients of the core at ss on bands 0 and 15 with VFB from a DC source at 0.6, 0.68, 1.6
and 1.71 V, before and after the change.
