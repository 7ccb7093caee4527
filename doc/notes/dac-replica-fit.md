# DAC: the physical replica moved opposite to the knob curves

## Cause

The first reference copied the core's bias literally: a knob switch diode on a copy of the core's foot resistor. Across the corners it moved by +0.07 V at ss and -0.04 V at ff, because the foot follows the resistor corner and the diode the threshold. The core's measured frequency-against-VFB curves move far less: the ideal code-32 level is within 0.03 V at tt, ss and ff. With the literal replica the window at ss slid into the flat region below 0.6 V.

## Fix

The reference is a knob switch device in weak inversion over an LVT diode, with no foot. Its fall with temperature cancels most of the process shift at the hot, slow and cold, fast corners, as the core's curves do. It moves by -0.04 V at ss and +0.04 V at ff, which the grading takes into account. Because this rests on a cancellation, it does not hold at the crossings: code 32 sits at 1.28 V at ss, -40 C and at 1.04 V at ff, 105 C, 1.71 V.

## Run

Operating-point decks of candidate stacks (knob device widths 1 to 24 um over LVT diodes of several sizes) at tt, ss and ff (`signoff sim`, schematic), against the core's knob sweeps.
