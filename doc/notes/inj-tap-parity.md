# ilcm_inj: half-delay tap left one gate unpaired

## Cause

CKS0 was first taken from the middle of the pulse delay. The delayed input of the pulse NAND must be inverted against its direct input while the CKS0 input must not be, so the half path always held one static gate more or fewer than half of the full path. That gate does not follow the bias current, and the CKS0 offset moved from 6 ps at tt to 17 ps at ss.

## Fix

Three chains start from the receiver: early (INJ rise), late (INJ fall) and centre (CKS0 rise). Each holds the same number and kind of static gates, so the offset depends only on the ratio of their bias-controlled discharges. The centre source width trims the offset, independently of the width.

## Run

Plain ngspice on the tt, ss and ff headers, inj bench, offset and width at each corner. Schematic.
