# Bias: unit current spread where resistor and transistor corners cross

## Cause

A constant-gm cell holds the overdrive's gm at about 1/Rs, so its current goes as 1/(µCox·Rs²). The res_high_po sheet has its own corner of +14% and -15%. The specification's corners pair high resistance with slow, hot transistors (ss, 105 C) and low resistance with fast, cold ones (ff, -40 C), so mobility and resistance cancel there and the units stay within 50.0 to 51.0 uA. Where the corners cross, they add. The figures below come from benches/bias.sp on the schematic, at private corners.

| Crossing | Unit nfet (uA) | Unit pfet (uA) | Block supply (uA) |
|---|---|---|---|
| tt, 1.80 V, 27 C, res high | 41.8 | 41.9 | 127 |
| tt, 1.80 V, 27 C, res low | 62.9 | 62.5 | 190 |
| ss, 1.71 V, -40 C, res high | 34.3 | 33.7 | 104 |
| ff, 1.71 V, -40 C, res high | 33.1 | 32.6 | 100 |
| ff, 1.71 V, 105 C, res low | 72.8 | 71.3 | 220 |
| ss, 1.89 V, 105 C, res low | 78.1 | 78.5 | 238 |

## Fix

None in this block. The cell meets bias_startup at every crossing (settle 0.91 to 0.97 us) and wakes from the zero-current state at each one. The spread of 0.66 to 1.57 times the typical current is a property of the constant-gm choice and is passed on to every block that mirrors VBN or VBP. Those blocks must hold their rows over it, or the case must be listed.

## Run

`signoff sim` of benches/bias.sp, of the same deck with 10 us and 10 ns ramps, and of a zero-state wake-up deck, with a private configuration that adds the six corners of the table.
