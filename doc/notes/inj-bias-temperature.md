# ilcm_inj: pulse width follows the bias current over temperature

## Cause

The width is set by discharges from a mirror of VBP, so it scales as the inverse of the bias current, as intended. The constant-gm cell's unit current rises with temperature (39.8, 49.2 and 59.4 uA at tt and -40, 27 and 105 C). At the signoff corners the process and temperature effects cancel (width 119.0 to 121.7 ps), but at the crossings they add: 171.1 and 171.8 ps at ss, -40 C, 148.9 and 148.8 ps at tt, -40 C, 103.3 and 105.9 ps at tt, 105 C, and 85.4 and 87.1 ps at ff, 105 C. With ideal 50 uA sources in place of the bias cell, the netlist before the last centre-chain change (same early and late chains) held 116.5 to 128.7 ps over every crossing.

## Fix

None in this block. The delay needs a current that holds over temperature, or one that falls as the static gates slow. This is an open item between the bias cell and the pulse generator, and the 110 to 130 ps window is unmet at the temperature crossings with the bias cell as it stands.

## Run

`signoff sim -j 1 /tmp/devcfg/dev_inj.toml inj --corner ss --at temp=-40,105 --at vdd=1.71,1.89` (and ff, tt), cells ilcm_inj and ilcm_bias. The ideal-bias figures came from the same bench with 50 uA sources into unit diodes. Unit currents from an operating point of ilcm_bias into unit loads at 0.9 V, plain ngspice on the tt header. Schematic.
