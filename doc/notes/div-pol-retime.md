# Divider: POL swap timing

## 1. Cause

POL reached the clock swap switches through two inverters, at any phase of the /2. The inverters turned one pair of switches on while the other was still on, so for a moment both clock lines were joined to both tank nodes and the latches saw no clock. A swap while the slave was transparent then left a /2 half period of about 122 ps instead of 244 ps, and a swap near a clock crossing moved the outputs by a further output period. With POL taken through two flip-flops on slipclk but still driven by the inverters, the narrowest /2 half period at tt was 0.43 output periods, and the step was half a period late or early depending on where the swap landed.

## 2. Fix

POL passes two flip-flops on slipclk, the converter's ungated clock, so the swap follows a fixed /2 edge. The switches are driven by a cross-coupled NAND pair that turns one pair off before the other turns on. While both are off the clock lines float and the latches hold, so the swap delays the /2 by half an output period with one half period of about 1.5 output periods and nothing shorter. Four inverters place the swap. In a 20 ns deck at tt, with 0 to 3 inverter pairs, the swap left a short /2 half period only where a rising pola landed 0.6 to 0.85 output periods after the clock's rising crossing, or a falling pola within about 0.12 of it. polb is driven one inverter early, so that both directions land near the middle of their clean windows.

## 3. Run

A private 20 ns deck with POL up, down and up and one SLIP (real bias, sampler loads): at tt with 0 to 3 inverter pairs, every swap clean with two pairs (narrowest /2 half period 0.97 output periods, steps of 110 to 140 ps); at ss with two pairs, the POL swaps clean and the first swap of the SLIP 0.62 output periods. Then benches/divstep.sp through `signoff sim` with the final circuit, in which polb is driven one stage early, schematic. At tt the first SLIP, whose first swap came at 7.4 ns, soon after start-up, moved four states and made the 91 ps /2 half period, and every later event stepped as intended, with the converter's output no shorter than 191 ps (0.77 output periods). The bench printed the figures below.

| Figure | tt | ss |
|---|---|---|
| divstep.states_reached | 32 | 32 |
| POL steps of one state | 32 of 32 | 7 of 32 |
| SLIP steps of two states | 7 of 8 | 3 of 8 |
| divstep.runt_min_ps | 90.9 | 45.8 |
| divstep.runt_ratio | 0.36 | 0.19 |

The divider does not yet meet the aim of no short pulse. At ss the steps run from -1 to +7 states, so all 32 states are reached only by chance, and the converter's output carries a 46 ps pulse, so the clean windows move with the corner further than the placement allows. At ff, run afterwards through `signoff sim signoff/ilcm.toml divstep --corner ff` on the same circuit (schematic), all 32 states were reached, the POL steps ran from 76.1 to 158.4 ps against 128 ps for one state, the SLIP steps from 236.5 to 259.3 ps against the 256.4 ps output period, and the narrowest pulse was 230.9 ps (0.90 of nominal). A swap timed from the clock lines themselves, rather than from slipclk, is the next step.
