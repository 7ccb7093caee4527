# ilcm_inj: starved stages that ignored their bias

## Cause

The first delay used classic starved inverters, with W = 8 to 16 um, L = 1 mirrors of VBN and VBP at the rails and the switches at the output. The mirror drain node was held at the rail between edges and carried several fF, so each edge began with a charge share onto the output, and the switch resistance then set the rest. Moving the bias from 40 to 60 uA moved the first stage delay by under 2 ps, and the pulse width spread from 157 ps (ff) to 273 ps (ss).

## Fix

The starving current is mirrored once more, into a local L = 0.3 diode, and the L = 0.3 source sits at the output with the switch below it. Its own drain is then the only capacitance that it shares. The width became proportional to the inverse bias current (292, 350 and 252 ps at 50, 40 and 60 uA before scaling) and flat over tt, ss and ff within 1%.

## Run

Plain ngspice on the tt, ss and ff headers that signoff writes, with the inj bench and the bias source stepped to 40, 50 and 60 uA. Schematic.
