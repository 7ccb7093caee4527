# DAC: current ratios off by 20% from model binning

## Cause

Mirror devices of one L but different single-finger widths (4.8, 8.4, 32 and 48 um) land in different bins of the kit model. The pull-up for the output follower gave 26.2 uA where 30 uA was meant and the follower copy's source gave 3.2 uA where 3 uA was meant, so the two no longer ran at one current density and VFB sat 23 mV below the reference at tt, with a different offset at each corner.

## Fix

Every L = 1 mirror is now built from fingers of 1.2 um (0.75 uA each) and sized by nf, and the output follower is five separate instances of the unit in the pin loop. The follower current now stands to its copy's current exactly as their unit counts at tt, ss and ff, and VFB follows the copy to within 1 mV.

## Run

An operating-point deck printing the drain currents of the mirror devices (`signoff sim`, schematic, tt, ss, ff).
