# Longer tank pair widened the duty spread

## Cause

The tank pair's offset is the largest share of the duty spread (0.26% of 0.32% rms at tt). Its length was raised from 0.15 to 0.6 um to cut that share. The larger gate divided the coupled swing down and slowed the stage 1 edges, which raised the sensitivity of the duty to the offsets of stage 2 and the load resistors. The spread grew to 0.50% rms (48.82 to 51.04% over 20 samples) and the lane swing fell to 524 mV.

## Fix

The pair was kept at L=0.15 and W=8. With ilcm_bias feeding the tails, the duty spread is 0.35 to 0.42% rms at the three corners, about 7 sigma inside 50 +/- 3%.

## Run

`signoff sim /tmp/devcfg/dev_buf_l06.toml buffer --corner tt --samples 20`, a copy of the buffer with L=0.6 in the tank pair, fed from an ideal 50 uA unit reference (schematic). The final figures come from the testbench with ilcm_bias.
