# ilcm_inj: Vgs-referenced width current has no headroom

## 1. Cause

The pulse width follows the constant-gm current, which rises by 1.5× from −40 to 105 °C, so the width misses ±10% at the temperature crossings (inj-bias-temperature.md). A leg whose current falls with temperature was to be mixed in: an NMOS whose Vgs is held across a res_high_po by a source follower, fed by one VBP unit and mirrored out by a PMOS diode. The follower's drain sits one PMOS Vsg below VDD and its source one NMOS Vgs above VSS, so the two drops and the follower's own saturation must fit in VDD.

Two operating-point sweeps of the leg alone over −40, 27 and 105 °C did not regulate. With a 16/1 nfet_01v8 reference, a 8/0.5 LVT follower and an 8/1 PMOS diode, the reference device stayed below threshold (its gate at 0.41 to 0.53 V, its drain at VDD) and the leg gave 25 to 30 µA against 50 µA intended. With an 8/1 LVT reference, a 32/1 PMOS diode and 11 µm of resistor, the leg gave 43, 47 and 48 µA at −40, 27 and 105 °C at tt, rising with temperature, because the reference was still starved when cold (drain at 1.78 V). The ss model set stopped in the parameter check of the hand-built corner header, so ss gave no value.

## 2. Fix

None in this build. The width stays on two VBP units, and no trim (WTRIM) is added, since no on-chip measurement could set it. At the sign-off corners the process and temperature terms cancel (section 3 of inj-design.md), so the width row holds there. The crossings stay open. A width servoed against the oscillator period through a replica chain is the way out that needs neither a trim nor a tester.

## 3. Run

Plain ngspice operating points of ilcm_bias with the leg and unit loads, on the tt and ff headers at 1.80 and 1.89 V, temperature swept by `option temp`. Schematic.
