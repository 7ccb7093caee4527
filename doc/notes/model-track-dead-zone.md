# Model: a one-code frequency step does not move the code

## 1. Cause

After LOCK the code moves only when the trim has moved from its value at
LOCK by more than the dead zone, 3 trim steps (6 ps) in ilcm_calib. A
reference frequency step worth one code moves the rest by about delta over
beta, 6.7 ps on the typical made-up file, so the trim settles 3 steps from
its value at LOCK and the code never moves. The first form of the
tracking run waited 50 us after such a step and saw no move (model,
`ilcm_model tests/cases/model/typical.params figures`).

## 2. Fix

The tracking figure uses a step worth two codes, which leaves the dead
zone at once. With it the typical file gives the code's first move 1.15 us
after the step and track_bw_mhz = 0.138 (model). Because the dead zone
hides small steps, this is a large-signal figure and not a small-signal
bandwidth.
