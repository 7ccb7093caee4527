# Loop: the start is not at rest

## 1. Cause

A loop run with no step (`make rest`, LOOP_REST=1) runs the loop bench's
cycles with the step set to zero and prints how far the lane's phase still
moves over the last 16 cycles, with the mean of each slow node over the
last reference cycle and its change over those 16 cycles. The plan asks
for less than 0.01 ps a cycle. The first runs, with 41 cycles, gave the
figures in the following table (schematic).

| Figure | ss | ff |
|---|---|---|
| largest phase change a cycle | 0.163 ps | 0.020 ps |
| mean phase change a cycle | +0.093 ps | +0.012 ps |
| core gate bias GP, change | +0.81 mV (1.063 V) | -0.12 mV (0.980 V) |
| core tail, change | +0.51 mV (0.474 V) | -0.08 mV (0.479 V) |
| knob VFB, change | -0.09 mV (1.100 V) | -0.15 mV (1.243 V) |
| divider clock bias, change | -0.13 mV | -0.18 mV |
| CKS replica input repa, change | +0.42 mV | +0.03 mV |
| VPW, CT, VBN, VBP, DAC REP, change | under 0.06 mV | under 0.01 mV |

Free runs of the whole deck at ss with the injection off (band 0, code 30,
50 steps a cycle, 150 ns, schematic) show two slow states. The first is
the gate bias and the tail. The operating point puts VGB, GP and GN at
1.063 V and the tail at 0.384 V. When the swing starts, GP's mean drops
by about 24 mV at once and pulls VGB down by 10 mV through the 10 kohm
feeds, and the three then recover together by 0.88 a reference period
(33 ns), with the tail rising from 0.459 V to its rest of 0.475 V. The
free-running frequency falls by about 220 ppm over the first 50 ns with
it, so the lane's rest moves while the injection holds the lock. The
second is the knob's switch nodes KXP, KYP, KXN and KYN. They start at
0.484 V, jump to about 0.518 V (KX) and 0.430 V (KY) with the swing, and
then settle by 10 mV more over hundreds of ns, because they are fed
through about 260 kohm and hang on the 655 fF sections.

The 32-cycle form adds a third part. The first edge is placed at the
transfer's zero, not at the rest, and the pull-in from it decays by
1 - beta a cycle. At ss (beta 0.124) an offset of 3 ps still moves the
lane by 0.045 ps a cycle on the first cycle of the window, so a start
within about 0.5 ps of the rest is needed as well.

## 2. Attempts

1. The slow nodes started at their rests from a free run of 14 reference
   periods (extrapolated by the ratio of their last changes), with GP, GN
   and VGB raised by lambda times their start-up drop and lambda set by
   the secant on the tail's distance from its rest in a second, shorter
   free run. At ss lambda was 1.54 and the tail started flat, but the
   raised gate bias pushed its start-up charge into the knob sections, so
   KX and KY sat 10 to 12 mV low and the free-running frequency 0.17%
   low (4092.5 MHz against 4099.4 MHz at 200 steps a cycle, 12 ns). The
   loop then slipped at ss (5 ps a cycle) and at tt, where lambda was 3.
   At ff the pull moved the tail away, lambda was 0, and the rests alone
   gave a largest change of 0.048 ps and a mean of -0.006 ps a cycle over
   the last 16 of 32 cycles (spur -49.1 dBc, dj 3.22 ps).
2. The knob's switch nodes and NK started at their rests less their
   start-up jump, with the gate bias at the operating point (free run at
   ss, 60 ns). KX and KY overshot their rests by 8 mV, and the frequency
   fell by 220 ppm over 50 ns, as from the operating point, so the knob
   nodes are not what moves the frequency.
3. Both together, GP, GN and VGB pulled as in attempt 1 and the knob's
   nodes corrected for the charge that the pull moves into them (free run
   at ss, 60 ns). KX and KY sat at their rests and the tail 1.5 mV above
   its own, and the frequency rose by 160 ppm over 50 ns from 4091.5 MHz,
   against 4093.3 MHz and falling from the operating point (both at 50
   steps a cycle). The two states are coupled through the sections, and
   node voltages in .ic cannot set the charge that the start-up of the
   swing moves between them.

None is built into the bench, which starts from the held operating point
as before. A start at rest needs the state of a long free run carried
over whole, or a gate-bias network in the core that settles within a few
reference periods (the 10 kohm feeds and the 0.5 pF on VGB set the first
state), together with the model's rest phase for the first edge. The row
stays open in `signoff/pending` (loop_rest).

## 3. Run

The free runs were scratch decks cut from the loop bench's own tuning
deck at ss (`signoff sim signoff/ilcm.toml loop --corner ss`, schematic).
Attempt 1 ran as the loop bench at tt, ss and ff with LOOP_REST=1. The
runs with no step in the 32-cycle form from the held operating point
(`make rest`, with the CKS replica still AC-coupled and its input held at
its running mean until the first edge) gave the figures in the following
table (schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| largest phase change a cycle | 0.050 ps | 0.298 ps | 0.044 ps |
| mean phase change a cycle | -0.018 ps | +0.189 ps | -0.011 ps |
| core gate bias GP, change | +0.38 mV | +2.56 mV | -0.38 mV |
| core tail, change | +0.27 mV | +1.62 mV | -0.24 mV |
| knob VFB, change | -0.19 mV | +0.07 mV | -0.38 mV |
| divider clock bias, change | -0.44 mV | -0.42 mV | -0.48 mV |
| spur, dj | -54.8 dBc, 1.41 ps | -43.2 dBc, 1.22 ps | -49.1 dBc, 3.22 ps |

At tt and ff the lane still converges through the window by about 0.85 a
cycle, so the largest change is the window's first. It comes 3.4 ps (tt)
and 2.8 ps (ff) in all, more than the 1.0 ps at tt between the
transfer's zero, where the first edge is placed, and the rest, so the slow
state adds to the pull-in. At ss the gate bias and the tail still rise by
2.6 and 1.6 mV over the last 16 cycles, far slower than the free run's
33 ns, so with the injection on the slow state moves further than the
free runs above show.
