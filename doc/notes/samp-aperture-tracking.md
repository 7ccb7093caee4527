# Sampler: decision point drifting over process and temperature

## Cause

The StrongARM decides about 25 ps after its clock rises, the time its NMOS stack takes to pull op and on down to where the latch regenerates. With the D path an exact copy of the clock buffer, the flip therefore sat well after the CKS edge, and the D path had to be held back by the difference. A load on dp centred the flip at tt, but dp is driven by the PMOS of the second stage, whose delay follows neither the NMOS stack's process spread nor its temperature dependence. In this PDK an inverter's delay is almost flat from -40 to 105 C at 1.8 V, while the latch's integration time grows by about 20%.

The offsets (D edge minus CKS edge at the flip) of the two load choices are listed below, each centred at tt, with an earlier sizing of the latch.

| Compensation | tt (ps) | ss (ps) | ff (ps) | ss, -40 C (ps) | ff, 105 C, 1.71 V (ps) |
|---|---|---|---|---|---|
| MOS gate dummy on dp | -0.2 | 3.1 | -3.3 | not run | not run |
| MIM capacitor on dp | 0.0 | -0.1 | -1.1 | -9.5 | 2.9 |

## Fix

The delay is now made by an NMOS pass device with its gate at VDD (XPS, W = 2 um) between the first and second D stages. Its on-resistance, like the stack's, is set by NMOS devices with full gate drive, so it follows the integration time in process and in temperature. A weak PMOS keeper (XKP) restores the node to VDD while D is low. The pass device hides part of the second stage from the first, so a small gate load on dn1 (XDLN, XDLP) restores the load that the clock's first stage sees. Without it the offset moved by 1.9 ps between 30 ps and 60 ps edges on both inputs, and with it by 0.3 ps. The final offsets are listed below.

| Condition | tt | ss | ff | ss, -40 C | ff, 105 C, 1.71 V |
|---|---|---|---|---|---|
| Offset (ps) | 0.00 | 0.11 | -0.38 | 2.24 | -0.53 |

The slow and cold crossing remains the largest. Without the dn1 load it was 1.0 ps, at the cost of the edge-rate dependence above, and the balance was set for the specification's corners.

## Run

Case 0 of benches/samp.sp (CKS and D edges of 50 ps) in plain ngspice with the corner files that signoff uses, at the three corners and the two crossings, for each choice. The final tt, ss and ff figures are from `signoff sim /tmp/devcfg/dev_samp.toml samp --corner tt` (and ss, ff), schematic.
