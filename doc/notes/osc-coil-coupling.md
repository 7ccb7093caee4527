# Oscillator coil: coupled halves and the operating point after a transient

## 1. Cause

The coil's halves were two uncoupled 2.5 nH inductors, so the common-mode inductance from both ends to the centre tap was 1.25 nH, where a centre-tapped spiral with k = 0.6 gives about 0.31 nH. The halves were first coupled with a K element (1.5625 nH each, k = 0.6). AC runs of the coil alone gave 5.0 nH and Q = 10 across the tank and 0.31 nH common mode, but in the oscillator bench the second point of a session differed from the first at the same band and VFB (3.669 against 3.690 GHz, start margin 2.94 against 2.96, band 15, tt). An operating point run after a transient put OUTP at 1.47 V with CT at 1.19 V, a DC drop that an inductor cannot carry. With the uncoupled coil both operating points agreed, so ngspice carries a K element's transient state into the next operating point.

## 2. Fix

The coupled halves are written as their exact T equivalent: L + M = 2.5 nH from each end to a middle node and -M = -0.9375 nH from there to the centre tap, with the series resistance in the outer branches. The differential and common-mode impedances match the K element at every frequency (5.71 nH and Q = 8.7 across the tank, 0.317 nH common mode at 4 GHz, substrate capacitors included), and repeated points now agree to the last printed digit.

## 3. Run

Private AC runs of the coil alone (K element, T equivalent, and the uncoupled coil), then a private deck of core, coil and loads at tt with band 15 and VFB 0.843 V run twice in one session, and op, tran, op with each coil, schematic.
