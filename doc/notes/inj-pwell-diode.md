# ilcm_osc: p-well diode stalls the transient

## 1. Cause

The loop deck of the first cut ran only with reltol=5e-4 and chgtol=1e-16, because the transient stopped at the injection switch's p-well. The same stall came back in the first injection bench at default tolerances. A 10 ns free-running run of the core with the divider, samplers and buffer took 170 s, and a 2 ns run averaged 18 Newton iterations a time point against 3 in the first nanosecond.

Runs of 3 ns that removed one element at a time located it. Without the buffer or without the divider, the iteration count stayed at about 15 a point. Without the injection switch it fell to 4.8. Without the kit's p-well to deep n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn) it fell to 3.0 and the run took a fifth of the time, whether or not the deep n-well to substrate diode stayed. Gear integration gave 12 iterations a point, so the stall is not trapezoidal ringing. The kit's variant for drain-extended devices (pw2dn_defet) gave 10. The diode is reverse-biased by about 1 V throughout and draws only gmin in DC (71 fF at tt), so the stall comes from the model in transient and not from forward conduction.

## 2. Fix

The p-well to deep n-well junction is held in ilcm_osc as its capacitance at bias, 71 fF for 200 µm² and 60 µm (CDPW), beside the 1 pF MIM on VPW. The junction stays reverse-biased by 0.8 V or more at every corner, which the injection bench checks in max_junction_fwd_v (VPW against VDD is one of its pairs). The deep n-well to substrate diode stays a kit diode, since it sits between the supplies. The core-plus-injection decks now run at default tolerances with trap and KLU, at about 3 iterations a point.

## 3. Run

Scratch decks built from the inject bench's tuning deck (band 8, code 32, tt), 3 ns each, plain ngspice with `rusage all`, one element removed at a time, and the diode alone in an AC and operating-point run. Schematic.
