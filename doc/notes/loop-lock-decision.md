# Loop: lock decision that passed clean clocks

## 1. Cause

The decision judged the phase changes between code changes, asked that
they shrink and end below 0.05 ps a cycle, and asked that the tank rest
within 15 ps of the transfer's steepest point. Nothing asked the lane to
follow the 10 ps step. Made-up clean lane clocks with no injection, behind
a reference stepped by 10 ps, therefore read locked at 0, -2 and +5 ppm,
because a clock near the right frequency converges trivially. The 0.05 ps
limit and the 15 ps rule also rejected a calibrated core at ss, whose
local slope falls to 0.106 half a code from the null.

## 2. Fix

After the step at cycle K the lane must do three things:
- come back to within 20% of the step of its phase on the cycle before K
  (recovery, over the last four cycles), which a free-running clock never
  does, since it keeps the whole step;
- decay as an injection lock does, the ratio of successive changes fitted
  by least squares over the cycles after K lying within 20% of 1 - beta,
  with beta from the loop bench's own injection fit at its running code;
- end with a last change below 0.1 ps a cycle.

The margin is taken on 1 - beta, so a clean clock's ratio of 1 passes the
second test for beta up to 1/6. The recovery and the last change carry the
decision there. A clean clock must drift by 8 ps over the 32 cycles after
the step to pass the recovery, which is 0.26 ps a cycle (about 65 ppm), and
the last-change limit rejects that. The settle check before the step and
the tank's rest against the steepest point are still printed, and the
bench still fails on an unsettled start.

## 3. Run

`measure/tests/test_lock.cpp` holds the cases: locks at beta 0.10, 0.15
and 0.30 read locked, a lock judged at twice its beta reads unlocked,
clean clocks at 0, +5, -5, +42, -42, +100 and -100 ppm read unlocked at
beta 0.10, 0.15 and 0.30, and a core 16 ppm beyond its lock range reads
unlocked (recovery 0.20). `measure/tests/test_cli.cpp` checks the figures
that the bench prints.

In the CI run on a clean clone of this revision the bench read tt and ff
locked (ff recovery 0.91, decay ratio 0.748 against 0.772, last change
0.020 ps) with the tt figures of the table below, and stopped at ss on its
settle check.

The loop bench's own runs at tt and ss on this revision (`signoff sim
signoff/ilcm.toml loop`, schematic) were measured again with the new
decision, with the bench's own arguments. The figures are given in the
following table.

| Figure | tt | ss |
|---|---|---|
| beta of the loop's own fit | 0.198 | 0.124 |
| decay ratio (1 - beta) | 0.804 (0.802) | 0.816 (0.876) |
| recovery | 0.880 | 0.375 |
| last change | 0.006 ps | 0.027 ps |
| locked | 1 | 0 |
| spur, dj | -54.9 dBc, 1.40 ps | -42.5 dBc, 1.31 ps |

At tt the settle before the step was still converging (0.28 ps on its
last cycle), which leaves 1.2 ps of the recovery's 12% shortfall. At ss
the settle was still walking by 0.45 ps a cycle, 6 ps short of its rest,
and the bench stops on its settle check, so ss gives no figure. The core
there follows the step (9.25 ps) and decays within the margin, but then
creeps back by 0.03 ps a cycle, as the start is not at rest.

## 4. Run form and the rest before the step

The loop bench now runs 32 reference cycles in all: the aligned first
edge, the lock-state choice on the second, two more cycles, the 10 ps step
on the fifth edge and 28 cycles after it, with spur and dj over the last
16. The plan gives both "the phase error on the first edge" and "the step
on the fifth edge". The fifth edge is used, because without the model the
bench's own prediction of the rest is not good to 2 ps. At tt the tuning
run's free-running error (-0.0088%) and beta (0.198) put the rest 1.8 ps
after the lock point, and the lane rested 1.0 ps before it, so an error
on the first edge judged against that prediction would read a recovery
of 0.72 for a true lock.

The four cycles before the step are not a rest either, since the start is
placed at the transfer's zero and not at the rest. The recovery is
therefore judged against the rest that the settle before the step heads
for: the phase on cycle K - 1 plus its last change times r / (1 - r), with
r the decay ratio fitted after the step (or 1 - beta when that ratio is
0.95 or more). A lock started 3 ps from its rest at beta 0.124 still
carries 2 ps on the cycle before the step and reads a recovery above 0.95
with this (`lock_from_start_off_its_rest`). A clean clock drifting d a
cycle gains at most 9d from it at beta 0.10, and must still drift by more
than 0.3 ps a cycle to pass the recovery, which the last-change limit
rejects. The core 16 ppm beyond its lock range now reads a recovery of
0.03, and the settle check is printed but no longer stops the bench.

The CI run on a clean clone of the revision with this form (`.ci/run`,
schematic, the CKS replica still AC-coupled and held until the first edge)
gave the figures in the following table. Its tt and ss runs match the
bench's own earlier runs at those corners to the last digit.

| Figure | tt | ss | ff |
|---|---|---|---|
| beta of the loop's own fit | 0.198 | 0.124 | 0.228 |
| decay ratio (1 - beta) | 0.825 (0.802) | 0.787 (0.876) | 0.719 (0.772) |
| phase on cycle K - 1, rest it heads for | -113.12, -114.74 ps | -38.47, -36.37 ps | 70.48, 69.97 ps |
| rest over the last four cycles | -116.19 ps | -30.49 ps | 67.86 ps |
| recovery | 0.855 | 0.411 | 0.789 |
| last change | 0.006 ps | 0.071 ps | 0.013 ps |
| locked | 1 | 0 | 0 |
| spur, dj | -54.9 dBc, 1.47 ps | -43.0 dBc, 1.25 ps | -49.0 dBc, 3.23 ps |

At ss the lane decays to within 0.02 ps of -31.9 ps by cycle 13 and then
creeps back by 0.07 to 0.1 ps a cycle to the end, as the slow state of
`loop-rest.md` moves its rest. At ff the last change before the step was
-0.20 ps, and the run with no step shows the next changes growing to
-0.36 ps before they shrink, so the rest that the last change points to
is 2.1 ps from where the lane ends.
Both cores are injection-locked, but neither starts at rest, and the
decision reads them unlocked.
