# Loop: CPU time of the transistor deck

## 1. Cause

The whole top level holds about 4,270 circuit equations, of which the DAC
alone holds about 1,950. At 200 steps an output cycle every reference cycle
is 3,200 time points, and each took 17 to 28 ms of CPU with three Newton
iterations a point, so 44 reference cycles cost more than 50 CPU minutes.
The first cut also spent its 12 settling cycles pulling in from an
arbitrary phase with the DAC still settling from an undefined code at the
operating point, so its settle never converged (finding F16).

## 2. Fix

- The reference starts on the free-running tank. The bench logic reads the
  tank's crossings through a probe that draws no current and places the
  first edge so that the pulse centre lands on the injection transfer's
  lock point. The lock state is chosen on the second cycle, and six
  cycles in all come before the step.
- The code pins hold the preset code from the operating point, so the DAC
  starts settled.
- Band runs use 50 steps a cycle with their trapezoidal error taken out.
  Up to three code runs at 200 steps a cycle set the code (code 32, the
  code its error predicts, and one more from the measured slope), and
  every run is 5 ns or shorter.
- Default tolerances. The first cut's reltol=5e-4 chgtol=1e-16 cost 5%.

Device bypass (`.option bypass=1`) was tried and rejected. It saved about
20% but moved the tank's crossing by 6.9 ps after 8 ns against the same run
without it.

## 3. Run

Scratch decks of the whole top level at tt, schematic, 8 ns at 1.25 ps,
with `rusage all`: 168.6 s at default tolerances, 177.7 s with the first
cut's tolerances, 108.5 s with bypass and the p-well diode left out (error
above), and 35.1 s against 52.1 s for 3 ns with and without the DAC. The
32 measured cycles after the step are about 102,000 time points, so the
loop bench cannot reach 20 CPU minutes a corner with this deck. Its CPU time
at each corner is printed by `benches/cpu_time.sh` after every CI run.

## 4. Profile by block

`benches/profile.sh` (`make profile`, outside CI) reruns the first 2 ns of
a loop run's own deck, whole and with one block group left out, and prints
the CPU a time point. On the tt deck of a loop run from this revision
(schematic), with three other ngspice runs sharing the machine, it gave the
figures in the following table.

| Left out | ms a time point | Newton iterations a point | Equations |
|---|---|---|---|
| nothing | 14.8 | 2.92 | 5,340 |
| DAC | 9.6 | 2.90 | 3,651 |
| divider and the three samplers | 6.2 | 2.92 | 2,742 |
| pulse generator | 11.3 | 2.94 | 4,799 |
| buffer | 12.0 | 2.88 | 5,190 |

A second run under the same load gave 14.0, 10.6, 6.9, 11.8 and 15.0 ms
in the order of the table, so a single figure varies by about 15% with the
machine's load, and only the divider's and the DAC's shares stand clear of
that.

Device evaluation takes about 70% of the transient's CPU (10.5 s of 14.8 s
in a first run of the whole deck at 9.1 ms a point), the factorisation 11%
and the solve 3%, so the cost follows the transistor count, not the
matrix. The divider with its samplers holds 465 of the deck's 927
transistors (342 in ilcm_div, of which the CKS replica and its load copies
hold 139), the DAC 296, the pulse generator 100. Leaving out the
divider group saves 58% a point, the DAC 35%, the pulse generator 24% and
the buffer 19%; the shares add to more than the whole because each block
also enlarges the others' matrix work. The same 2 ns deck took 9.1 to
16 ms a point between runs with three and seven ngspice processes on the
machine, so the CPU table of a CI run depends on how many benches share
it.

The DAC's transistors do not switch during a loop run, since the code
holds for 64 reference cycles, and device bypass would skip them, but the
global bypass moved the tank by 6.9 ps (section 2). The divider is the
largest share and the next lever, without taking a device out of the IP.

## 5. CI runs

The CI run on a clean clone of the revision with the profile spent
5,999.7 s of ngspice analysis in the loop bench, about 2,000 s a corner
for its tuning runs, its injection fit and 41 reference cycles, out of
8,794.6 s for the whole run, and `make test` took 2,262 s on 8 cores. The
CI run before it spent 13,555 s in the same bench and took 86 minutes,
and the CPU a time point depends on how many simulations share the
machine (section 4). The budget of 45 CPU minutes a corner is therefore
met with one or two other simulations on the machine and not yet shown
with many. The specification's run form of 32 cycles from a resting state
is not built yet.


## 6. Run form

The loop bench now runs the specification's 32 reference cycles in all,
with the step on the fifth edge, in place of nine settle cycles and 32
after the step. Its runs at tt and ss on that revision (`signoff sim
signoff/ilcm.toml loop`, schematic, with seven other simulations on the
machine) spent 1,506 and 1,512 s of ngspice analysis, about 25 CPU
minutes a corner: 1,200 s for the 32 cycles (about 107,000 time points
at 11 ms), 98 s for the injection fit and 200 to 210 s for the tuning
runs. That meets the budget of 45 CPU minutes a corner with room left,
so the divider, the largest share a time point, was not changed for
speed. It stays the first lever when the model's benches and the
extracted core join CI.

The CI run on a clean clone of the revision that lists the CKS path as
open spent 4,588 s of ngspice analysis in the loop bench, about 25 CPU
minutes a corner, out of 6,863 s for the whole run, and `make test` took
1,775 s on 8 cores. Its loop figures match the bench's own runs above to
the last digit.
