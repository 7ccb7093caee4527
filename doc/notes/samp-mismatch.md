# Sampler: decision offset under mismatch

## Cause

The first sizing used minimum devices in the clock buffer and the D path (NMOS 0.42 um by 0.15 um). The PDK's threshold mismatch grows steeply for small devices, to about 55 mV for that NMOS, and the threshold of the stage that first sees an edge turns directly into time at the input's slew (about 29 mV/ps for a 50 ps edge). Twenty mismatch samples at tt gave a decision offset of -1.7 ps mean with a standard deviation of 6.7 ps, from -16.0 to +14.2 ps.

## Fix

Only rising edges are timed, so only the device that switches each timed edge was enlarged: the NMOS of both first stages (3 um), the PMOS of both second stages (8 um), the tail (6 um), the input pair (4 um) and the latch NMOS (3 um). The first stages were held to 3 um so that D and CKS each load the divider with 5 fF. Twenty samples of the final design give the figures below.

| Figure | Mean | Standard deviation | Range |
|---|---|---|---|
| samp.offset_ps | -0.37 | 0.77 | -2.48 to 0.58 |
| samp.resolve_ns | 0.56 | 0.02 | 0.53 to 0.60 |
| samp.supply_ua | 34.9 | 0.04 | 34.8 to 35.0 |

A 10 mV step on each device's threshold, weighted by the PDK's mismatch for its size, gives 0.69 ps in all, close to the 0.77 ps of the samples. The two first-stage NMOS carry about a third of the variance, the latch NMOS pair another third and the pass device an eighth. Halving the first stages' share would need four times their area, and four times the load on D and CKS.

## Run

`signoff sim /tmp/devcfg/dev_samp.toml samp --corner tt --samples 20` (seeds 1 to 20) before the resizing, and the same with `-j 1` on the final design, schematic. The threshold steps were run in plain ngspice with the corner files that signoff uses.
