# Loop: attempts at lock on transistors

## 1. Cause

The rows lock_typical and lock_corners need the whole transistor deck to
converge after the 10 ps step under the decision of architecture section 4.
The attempts at tt and ss are recorded below, each on the schematic and
each from `signoff sim signoff/ilcm.toml loop --corner X`.

| Attempt | Change | Result |
|---|---|---|
| 1 | Start code from two tuning runs at 200 steps a cycle | tt slipped every 18 cycles, start code -0.092% beyond the 0.061% lock range (`loop-code-search.md`) |
| 2 | Third tuning run, start on the tank at the lock point, lock state chosen on cycle 2 | tt band 6, code 34 (-0.025%): CKS 30 ps from the D16I edge, BBI one-sided, slip after 29 cycles, spur -32.4 dBc, dj 9.7 ps. ss band 0, code 28: 0.5 ps a cycle at the end, spur -40.3 dBc, dj 1.86 ps |
| 3 | The CKS replica's input held at its running level until the first edge | BBI leaves 1 where the tank phase passes 7 ps against the lock point's 6.6 ps, so the detector term of attempt 2 is gone. The hold drew on the divider's clock bias and moved the tank 0.27% fast, so the tt phase fell to -28 ps before the code climbed from 34 to 36, and ss slipped in its third cycle. Neither run is a figure for the rows |
| 4 | CKS0 held at its running mean instead (CI run on a clean clone) | tt: settle converged, the step seen as 10.0 ps, BBI changes where the tank phase passes about 9.6 ps, 3 ps from the lock point (the bench's toff_ps, the mean tank phase of the last 16 cycles against the lock point, reads 18.0 ps because the phase still walks). The code rests at 34 with the phase settling towards 9.9 ps, then the filter's frame still holds the votes of the cycles before BBI changed and steps to 35, and the phase walks to 25 ps before it steps back. locked 0, spur -36.2 dBc, dj 3.75 ps, 13.6 mW. ss: D16I sits 27 to 38 ps before CKS from the second cycle, so BBI never changes and the code steps 28 to 30 |
| 5 | The filter's 16-cycle frame vote replaced by a vote accumulator that steps on 8 net votes, on the re-centred core | tt band 6, code 39 (-0.0003% free-running). The phase converges at code 39 and changes by 0.02 ps a cycle at cycles 30 to 34, spur -55.4 dBc, dj 1.40 ps in those periods, AM tank -43.0 / lane -68.4 dBc, 13.8 mW. The step moved the phase away from the sampler's decision point, so BBI stayed 1 and the bench stopped on its BBI check. The eighth vote came on cycle 36, two cycles before the end, and the phase then moved by 0.55 ps a cycle. The settle had also not converged on six cycles: the lock-state shift on cycle 2 moved the phase by 2.1 ps and the last three settle changes add to 2.9 ps |

## 2. Fix

Attempt 3's hold now sits on CKS0, at VDD times its duty, so the clock bias
is not loaded. A scratch deck of the whole top level at tt, band 6, code
34, reads 3999.0 MHz before the first edge, as the tuning run does, and
532 ps from CKS0 to CKS from the first cycle. Attempt 4 is that bench.

At tt the detector now rests 3 ps from the lock point, and the loop misses
lock on the filter and the code step. At ss the detector itself is about
22 ps off (F4 in `doc/design_review.rst`, `div-cks-tracking.md`), and a
trim of the CKS delay, set at each corner or calibrated in the background,
is needed there.

Two terms are left that the bench cannot remove. One DAC code moves the
core by 0.067% (code_step, stretch row, missed), twice the plan's step, so
a dither between two codes swings the rest point by about 15 ps at tt. The
filter moves at most one code in 16 reference cycles, and with a
correction near 0.15 a cycle the phase is still moving by a few tenths of
a picosecond a cycle when the next code arrives, above the decision's
0.05 ps. At ff the tuning runs read high until the whole deck has a direct
operating point (`loop-ff-range.md`).

## 3. Run

Attempts 1 to 3 as listed, at tt and ss. Attempt 4 is the loop bench in
`.ci/run` on a clean clone of the revision that holds CKS0 (schematic). The
scratch decks of the fix are described in `loop-detector-offset.md`.
