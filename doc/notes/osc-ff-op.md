# Oscillator bench: operating point of the core at ff

## 1. Cause

At ff (-40 C) every operating point of the core alone from band 3 upward failed gmin and source stepping and fell back to the transient operating point. At band 5, code 0, that fallback did not finish within several minutes in two runs of the osc bench, so the bench at ff gave no result. The same failure appears with the former core and the uncoupled coil in a private run, and with the tail segments switched at their gates instead of their drains. With the p-well to deep n-well diode of the injection switch (XDPW, CT to VDD) left out of a private copy, source stepping converges at every band tried, while a copy without only the deep n-well to substrate diode (XDNW) was still in transient operating points when it was stopped.

## 2. Fix

None in the core. The diode belongs to the injection switch and its well bias, and the bench must not drop a device to converge. The osc bench at ff therefore stays open until the well's bias or the diode's connection converges.

## 3. Run

Private decks of core, coil and loads at ff (bands 2 to 7, VFB 0.925 V, op and a 6 ns transient per band) with the present core, the former core, gate-switched tail segments, rshunt = 1e9, gmin = 1e-10, itl1 = 1000, a fresh source of the circuit per band, and copies without XDPW, without XDNW and without both, schematic. The osc bench at ff was stopped at band 5 in both runs. The bench itself ran to the end at ff on a copy of the netlist without XDPW, in 6.4 CPU minutes.
