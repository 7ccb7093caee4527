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
