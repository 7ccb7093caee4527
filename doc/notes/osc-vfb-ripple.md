# Oscillator core: second-harmonic ripple on VFB

## 1. Cause

The two knob switches swing in opposite phase, so their gate currents cancel at the
fundamental but add at twice the output frequency. With the DAC's output impedance and only
13 fF on the net, VFB rippled between 1.244 V and 1.387 V at code 32 (band 0, tt). The
frequency read 0.03% lower than with an ideal source at the same DC value, about one DAC code.

## 2. Fix

The switch gates hang on a local node VFBI, which is VFB through 20 kohm (res_high_po) with
1 pF MIM to VSS. The ripple at the gates is now about 10 mV peak to peak and the frequency
through the DAC matches an ideal source at the DAC's DC output to within 0.004%
(dac_check_pct of the osc bench at tt, ss and ff). The DAC sees no DC load and a 20 ns time constant behind its
own output. The feed was later cut to 1 kohm, because the ripple at the gates is set by the
1 pF and the 20 ns held the knob's settling (dac-step-recentred.md).

## 3. Run

Two private 12 ns transients (core, coil, DAC at code 32, band 0, tt, schematic), one with
the DAC and one with an ideal source at its DC output, then the osc bench
(`signoff sim CONFIG osc --corner tt|ss|ff`, dac_check_pct).
