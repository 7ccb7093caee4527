# ilcm_inj: rise and fall paths drifting apart over corners

## Cause

The static gates on the INJ rise path and on the INJ fall path differed in their mix of N and P transitions, and two N stacks sat on the rise path only. N stacks slow down most at ss (105 C, 1.71 V), so the static part of the width moved from -6 ps at tt to -23 ps at ss and +3 ps at ff.

## Fix

The enable moved to the reset side of the late chain, the output gate became a NOR, and both edges now pass three P and two N static transitions. A coordinate search on five gate sizes, with a long pulse so that no shrink entered the figure, brought the spread of the static part to 3 ps over tt, ss and ff.

## Run

Plain ngspice on the tt, ss and ff headers, inj bench with a slow late chain (width near 170 ps), 30 size settings in sequence. Schematic.
