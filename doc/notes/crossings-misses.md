# Crossings: rows missed at the corner crossings

## 1. Cause

`make crossings` ran the block benches at ss_cold, ff_hot, ss_rclow and
ff_rchigh on the revision with the regraded DAC and the held operating
point (doc/crossings.md, schematic). The misses are given in the following
table.

| Row | Crossing | Figure | Limit |
|---|---|---|---|
| inj_gate_width | ff_hot, ss_rclow | 76.5, 79.4 ps | 99 to 121 ps |
| inj_gate_width | ss_cold, ff_rchigh | 153.1, 152.4 ps | 99 to 121 ps |
| inj_beta, inj_c_over_a | ff_hot | 0.126, 0.473 | 0.15 to 0.30, 0.3 |
| inj_beta, inj_c_over_a | ss_rclow | 0.085, 0.483 | 0.15 to 0.30, 0.3 |
| injection fit | ss_cold, ff_rchigh | fit failed | |
| start_margin | ff_hot, ss_rclow | 1.92, 1.86 | 2 |
| bank_step | ff_rchigh | 1.60% | 1.5% |
| div_fmax | ss_cold | 4.8 GHz | 4.84 GHz |

The pulse width halves from the cold, high-R crossings to the hot, low-R
ones, so its width stage follows the resistor corner and temperature
rather than the flat current that architecture section 3.3 asks for
(F11). The injection misses follow from it: a narrow pulse gives too
little correction with too large a constant term, and a 150 ps pulse
covers more of the half period than the fit can resolve. The start margin
falls at 105 C, where the pair's gm and the tank's Q are lowest. The
bank step and the divider's speed miss by 6% and 1%. None of these was
traced further.

## 2. Fix

Not built yet. The pulse width needs a temperature-flat current or a trim
set by the logic. The start margin at 105 C needs more tail current or
less loss in the bank switches. Each crossing stays in signoff/pending
until it is mended or kept as a row of the project's own configuration.

## 3. Run

`make crossings` (benches/crossings.sh over benches/crossings.toml),
schematic. Each bench's log is in build/crossings.
