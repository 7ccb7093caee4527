# DAC: VBN/R loop oscillated at ff

## Cause

The loop that holds VBN across the reference resistor has two high-impedance nodes: the OTA output, which drives the pfet gates, and the resistor node at 180 kohm. With 0.45 pF on the OTA output to VDD, hand estimates put the unity-gain frequency near 130 MHz and the second pole near 7 MHz. At ff a 5 uA kick grew into a 24 ns oscillation of the upper-half current.

## Fix

The OTA output is compensated by 0.5 pF MIM to the resistor node through 15 kohm of res_high_po, which splits the poles and nulls the right-half-plane zero, and the OTA's input pair was made smaller to lighten the resistor node. After a 5 uA, 1 ns kick the loop now settles to below 0.6 mV peak to peak at tt, ss, ff and both crossings.

## Run

A stability deck (DAC at code 32 with ilcm_bias and the core's VFB filter, 20 uA kick into the pin, 5 uA into the loop) at tt, ss, ff, ss at -40 C and ff at 105 C, 1.71 V (`ngspice` with the kit's corner files, schematic).
