# ilcm_inj: CKS0 offset at the temperature crossings

## Cause

The three chains were balanced at tt, ss (105 C) and ff (-40 C), where the offset is -1.9 to +1.6 ps. At the crossings the static parts of the early and late chains drift apart and the bias current changes with temperature (see inj-bias-temperature). With the bias cell in the bench the offset is -6.9 and -7.9 ps at ff, 105 C (1.71 and 1.89 V), -4.3 and -5.4 ps at tt, 105 C, and +7.7 and +6.7 ps at ss, -40 C.

## Fix

None yet. The figures are listed as open items of the detector offset budget. A balancing run that includes the hot fast and cold slow crossings is the next step.

## Run

`signoff sim -j 1 /tmp/devcfg/dev_inj.toml inj --corner ss --at temp=-40,105 --at vdd=1.71,1.89`, and the same for ff and tt, cells ilcm_inj and ilcm_bias. Schematic.
