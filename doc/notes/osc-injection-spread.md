# Oscillator core: injection strength over corners

## 1. Cause

A 120 ps pulse (40 ps edges, 0 to VDD) on the injection switch was applied at 16 phases of
band 7 (VFB 1.15 V) and the crossing 20 periods later was compared with an undisturbed run.
The phase shift carries a constant term besides the expected sin(2θ) term, so the lock point
(zero shift) sits off the steepest part of the curve and the lock range is one-sided. With
W = 20 at tt the constant term was -7.2 deg against 9.8 deg of swing: phase correction 0.24
at the lock point, lock range +0.05% / -0.30%. The constant term shrinks only slowly with
the switch width (-8.7 deg at W = 10, -2.0 deg at W = 30) and changes sign between ss and ff,
where the 120 ps window is 0.45 and 0.50 of the period.

## 2. Fix

The switch went to W = 24 (37 fF on INJ with its wire), the best balance found at tt. With the
final core at tt the correction is 0.36 at the lock point (0.43 at the steepest), the lock
range +0.10% / -0.32% and the dip 24% at the lock point (19 to 47% over phase). At ss the
constant term (-8.8 deg) nearly equals the swing (9.1 deg): the correction at the lock point
is 0.07 and the lock range +0.004% / -0.31%. At ff the term turns positive (+4.7 deg): the
correction is 0.57, the lock range +0.38% / -0.21% and the dip 37%. Only tt meets the plan's
0.2 to 0.4, and no corner meets the 20% dip. The result depends as much on the pulse's width
and edges against the period at each corner as on the switch, so this stays open: the pulse
generator's own corner behaviour must be run through this curve before the model's lock range
is trusted. No row of the oscillator bench covers it.

## 3. Run

Private transients (core, coil, loads, band 7, ideal pulse on INJ, 1.25 ps steps, 16 pulse
positions over a period and one run without a pulse), fitted with a constant plus the first
harmonic in 2θ, schematic, W = 10, 20, 24 and 30 at tt and W = 24 at tt, ss and ff on the
final core.
