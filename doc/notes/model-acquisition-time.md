# Model: acquisition takes 9 to 17 us against 3 us

## 1. Cause

With the band search corrected in a copy of the logic
(model-band-search), every cold start of the three made-up files locks,
but 255 of the 288 (3 files, 243.75, 250 and 256.25 MHz, 32 divider
states) take longer than the 31.8 us of the start-up budget, and the worst
takes 41.8 us against the 40 us row. The phases are given in the following
table, as means and worst cases over the 32 states (model, noiseless, read
from the phase lines of `ilcm_model FILE cold`).

| File, reference | Band search | Acquisition | ALIGN | Calibration | LOCK, worst |
|---|---|---|---|---|---|
| typical, 243.75 MHz | 17.4 us | 13.6 / 14.5 us | 2.9 / 5.2 us | 1.6 us | 39.9 us |
| typical, 250 MHz | 17.0 us | 16.3 / 16.5 us | 2.8 / 4.7 us | 1.6 us | 40.9 us |
| typical, 256.25 MHz | 16.6 us | 11.1 / 13.4 us | 2.7 / 4.6 us | 1.5 us | 37.1 us |
| slow, 250 MHz | 17.0 us | 16.7 / 17.0 us | 3.1 / 5.0 us | 1.6 us | 41.7 us |
| fast, 243.75 MHz | 17.4 us | 16.0 / 16.2 us | 3.3 / 5.3 us | 1.6 us | 41.8 us |

Acquisition takes most of the excess. In the typical start at 250 MHz the
first pass loads code 41 at 2.9 us, the second pass times the slow
rotation left by 0.7 of a code and loads 42 after a further 8 us, and the
pass that ends it waits for 256 quiet CK4 cycles (4.1 us). Near the null
the beat between D16 and REF is slow (about 45 kHz at half a code), so
timing a rotation there costs microseconds, and the quiet window alone is
longer than the budget's 3 us.

## 2. Fix

Not made here, because it lies in ilcm_acquire. Acquisition only has to
leave the core within half the lock range (0.05% on the typical file, a
quadrant of the beat every 2 us), so a pass could end once a quadrant has
lasted that long, instead of timing one more rotation and then waiting
for a full quiet window.
