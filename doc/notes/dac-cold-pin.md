# DAC: pin loop lost control at the cold crossings

## Cause

At tt and ss at -40 C the constant-gm current falls to about 0.7 of typical while the VBN/R current of the upper half does not. The upper half then delivered 7 uA more into the pin than the lower half took away, which was as much as the pin's 9.75 uA sink could absorb at that temperature. The pin rose, the loop's output went to its low rail, and VFB sat at 1.70 V for codes 32 to 63.

## Fix

The pin sink was doubled to 20 uA. At ss, -40 C, 1.71 V the loop holds code 32 at 1.28 V and all 64 codes are monotonic, with one-code steps settling in 4.4 ns.

## Run

benches/dac.sp with `signoff sim --corner ss --at temp=-40` and operating-point decks at tt and ss at -40 C (schematic).
