# ilcm_inj: gate pulse too short for the conduction window

## 1. Cause

The first build narrowed the gate pulse to 85 ps at half VDD, with the existing driver, into the 8 µm switch. Its edges stayed at 25 ps from 20 to 80%, so the pulse peaked at 1.75 V and had no top at VDD. The switch's overdrive at the crossing is only VDD − CT − Vth, 0.1 to 0.16 V, and the lower drain adds up to 0.44 V of it away from the crossing. The channel conductance therefore has one lobe on each side of the crossing, set by the swing, and little in between.

The injection bench gave the figures in the following table at tt, 20 pulses, band and code as listed.

| Run | Core | Gate pulse (ps) | β | c/A | Dip (%) | Window (ps) |
|---|---|---|---|---|---|---|
| 1 | first cut, 1.06 V, band 8 | 86 | 0.109 | 0.78 | 1.5 | 38 (one lobe) |
| 2 | revised, 0.88 V, band 7 | 86 | 0.137 | −0.11 | 0.5 | 28 (one lobe) |
| 3 | revised, 0.88 V, band 7 | 110 | 0.187 | −0.22 | 5.6 | 19 |
| 4 | revised, 0.88 V, band 7 | 118 | 0.188 | −0.27 | 7.9 | 27 |

Runs 1 and 2 read the window as the first lobe alone. From run 3 on it runs from the first rise of the conductance through half its peak to the last fall. The window at the pulse nearest the lock point is still short, because near the lock point one lobe stays under half the other's peak, and it moves from 16 to 62 ps across the pulses' phases.

## 2. Fix

The late chain's first source was widened from 7.6 to 9.1 µm, which gives 110 ps at half VDD and lifts β at tt into the budget (run 3). The window row stays unmet. A gate that reaches a defined overdrive at the crossing, from a rail above VDD or a centre tap regulated below it, is needed to make the conduction set by the gate, and that changes the driver's oxide budget.

## 3. Run

`signoff sim signoff/ilcm.toml inject --corner tt` on copies of the project, with the first-cut core and with the revised core and coupled coil merged in, INJECT_BAND=7 INJECT_CODE=32 for runs 3 and 4. Schematic.
