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
