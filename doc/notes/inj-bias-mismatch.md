# ilcm_inj: width spread from the local bias diode

## Cause

All three chains take their current from one local diode. At 1.5 by 0.3 um its mismatch moved every discharge at once, and with about 100 ps of the width set by discharges, 20 mismatch samples at tt gave a width of 123.1 ps with a standard deviation of 4.95 ps (113.5 to 135.6 ps), with the bench's bias made by ideal 50 uA sources.

## Fix

The diode is 3 by 0.3 um at 100 uA (two VBP units), at the same current density. With the bias cell in the bench, 20 samples now give 123.2 ps with a standard deviation of 3.6 ps (116.2 to 130.7 ps). The CKS0 offset does not see this diode, since the centre and early chains move with it. A further halving would need another 200 uA of static current, which the block budget does not hold.

## Run

`signoff sim -j 1 /tmp/devcfg/dev_inj.toml inj --corner tt --samples 20` before and after, with cells ilcm_inj and ilcm_bias. Schematic.
