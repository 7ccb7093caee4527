# Oscillator core: knob reach short through the DAC

## 1. Cause

With a 240 fF knob section the osc bench read fine_span 0.94% at ss and 0.98% at ff against
the specification's 1.0%. The knob moves the frequency by 2.6% at ss on band 15 over the whole
VFB range, but it is flat below about 0.6 V, and the DAC's codes covered 0.68 to about 1.5 V
with code 32 off the middle of the frequency span (0.94% above, 1.2% below at ss).

## 2. Fix

The section went to 300 fF in series (595 fF MIM each side of the switch) with the switch
widened from 40 to 50 um to keep its resistance against the section's reactance, and the fixed
tank MIM was cut to hold the band plan. The knob now spans 3.1% at ss on band 15 between 0.68
and 1.71 V. The start margin at ss fell by about 3% for it. Through the DAC the bench reads
fine_span 1.11% at tt, 1.07% at ss and 1.06% at ff.

## 3. Run

`signoff sim CONFIG osc --corner tt|ss|ff` on benches/osc.sh (schematic), and private
transients of the core at ss on bands 0 and 15 with VFB from a DC source at 0.6, 0.68, 1.6
and 1.71 V, before and after the change.

## 4. Second attempt, after the amplitude fix

### 4.1 Cause

With the amplitude held near 1.0 V on every band the knob no longer had its reach compressed on the top band, so its reach differed between bands by about the ratio of their tank capacitances. Band 15 then limited fine_span. The knob switch also became LVT with its nodes at 0.46 V (osc-amplitude.md). At ss the bench read fine_span 0.905% (band 15, 0.905% above code 32 and 1.209% below), because at 105 C the switch was still too weak at code 32 and code 32 sat near the knob's flat end. Moving the switch nodes up to 0.50 V made it worse at tt (0.96% above code 32 on band 15 in a private run), since code 32 moved further toward the flat end.

### 4.2 Fix

The nodes went back to 0.46 V and the sections went from 595 to 655 fF a side, which left the bench at 0.908% at ss (0.908% above code 32 and 1.207% below on band 15), because the larger section adds reach mostly below code 32. The knob switches then went from 50 to 60 um, which moves the knob's steep part to lower VFB. A private run at ss on band 15 with the DAC's code 0, 32 and 63 levels gave 1.06% above code 32 and 1.34% below. With the final bank the bench reads fine_span 1.27% at tt, 1.08% at ss and 1.34% at ff. code_step, a stretch row, rose to 0.066 to 0.074% because the knob's reach on band 0 is now about 1.4 times band 15's and the DAC does not scale its span with the band.

### 4.3 Run

`signoff sim signoff/ilcm.toml osc --corner tt` on benches/osc.sh and the same script at ss from a private run folder, and private runs of core, coil and loads at tt and ss, schematic.
