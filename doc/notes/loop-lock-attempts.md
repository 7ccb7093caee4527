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
| 6 | The filter steps on 16 net votes (64 reference cycles between steps), the step goes towards the sampler's decision point, nine settle cycles | tt band 6, code 39 (-0.0003%), on the core before the DAC regrade. Settled, step seen as -10.0 ps, BBI changes once where the tank passes 7.2 ps, 3.2 ps from the lock point (toff_ps). The phase converges with no code change, last change 0.013 ps a cycle, rest 0.9 ps from the steepest point. locked 1, spur -56.4 dBc, dj 1.40 ps, AM tank -43.0 / lane -68.3 dBc, 13.8 mW, filter votes +6 at the end |
| 6, CI | The same bench in `.ci/run` on a clean clone, with the regraded DAC, the 1 kohm knob feed and the held operating point | tt band 6, code 42 (-0.0088%): locked, last change 0.006 ps a cycle, toff 3.4 ps, spur -54.9 dBc, dj 1.40 ps, AM tank -42.9 / lane -68.1 dBc, 13.8 mW. ff band 15, code 39 (-0.0031%): locked, toff -4.2 ps, spur -48.9 dBc, dj 3.24 ps, AM tank -35.7 / lane -70.0 dBc, 15.2 mW. ss band 0, code 30: D16I rests 12.7 ps before CKS with the tank 10.0 ps after the pulse centre, BBI 1 on every cycle, bench stopped on its edge check |
| 7, CI | The lock decision on the step's recovery, the decay ratio against 1 - beta and the last change, BBI's changes printed and not required (`.ci/run` on a clean clone) | tt band 6, code 42: locked, recovery 0.88, decay 0.804 against 0.802, last change 0.006 ps, spur -54.9 dBc, dj 1.40 ps. ff band 15, code 39: locked, recovery 0.91, decay 0.748 against 0.772, spur -48.9 dBc, dj 3.24 ps. ss band 0, code 30: the settle still walked by 0.45 ps a cycle, so the bench stopped on its settle check. On its waveform the core follows the step (9.25 ps) and decays by 0.816 against 0.876, but recovers 0.37, spur -42.5 dBc, dj 1.31 ps (`loop-rest.md`) |

## 2. Fix

Attempt 4 failed on the filter. After a code step the phase needs about 30
reference cycles to reach its new rest at ss, and the 16-cycle frame voted
again on cycles taken while it still moved, so the code stepped a second
time and the phase walked. The filter now accumulates one vote of BBI per
CK4 cycle and steps only on 16 net votes, so 64 reference cycles pass
between steps and votes taken on the way delay the next step instead of
repeating it. The code cannot step within the 32 measured cycles, which
judge the injection lock at the starting code, and the filter's votes are
printed for every cycle. Attempt 5, with 8 net votes, stepped on the
second-to-last cycle.

The step now goes towards the sampler's decision point, chosen from BBI on
the cycle before the step, so that a working detector must change its
decision within the step, and toff_ps is read where it does. Attempt 5's
step went the other way and BBI never changed. Nine settle cycles absorb
the 2.1 ps that the lock-state shift on cycle 2 leaves.

At ss D16I rests 12.7 ps before CKS in the CI run (F4 in
`doc/design_review.rst`, `div-cks-tracking.md`), beyond the step's reach,
and a trim of the CKS delay, set at each corner or calibrated in the
background, is still needed there. At ff the held operating point of
`loop-ff-op.md` gives true tuning runs, and the CI run locks there. A
scratch copy of the ff loop deck had stopped at its first time points with
the code pins on their switched sources, which the CI run did not repeat.

## 3. Run

Attempts 1 to 3 as listed, at tt and ss. Attempt 4 is the loop bench in
`.ci/run` on a clean clone of the revision that holds CKS0 (schematic).
Attempts 5 and 6 are `signoff sim signoff/ilcm.toml loop --corner tt` on
the revisions with the accumulator filter (schematic). Attempt 5's bench
stopped on its BBI check, so its figures were read by `ilcm_measure loop`
on its waveform with the bench's own arguments. The
scratch decks of the fix are described in `loop-detector-offset.md`.
