# ilcm_inj: CKS0 offset spread from the centre source

## Cause

The centre chain first ran from a 3.3 by 0.3 um source (111 uA) into a light node. Its mismatch moved the CKS0 rise by itself, and 20 mismatch samples at tt gave an offset standard deviation of 3.1 ps (-6.9 to +5.1 ps), against 1.5 ps for the same netlist with ideal bias sources and other seeds.

## Fix

The centre source is 7.5 by 0.3 um (250 uA, near the early current), and 14.5 um of added drain brings its node back to the delay the offset needs. A 3 um pull-up resets the heavier node, so CKS0 keeps REF's duty (49.3 to 50.8%). Twenty samples now give an offset of -1.9 ps with a standard deviation of 1.9 ps (-5.3 to +2.6 ps). The remaining spread comes from the small static gates of the early and centre chains and from half of the late chain. It is larger than the whole detector offset budget of 2 ps and must be carried by the detector-offset bench.

## Run

`signoff sim -j 1 /tmp/devcfg/dev_inj.toml inj --corner tt --samples 20`, cells ilcm_inj and ilcm_bias, before and after. Schematic.
