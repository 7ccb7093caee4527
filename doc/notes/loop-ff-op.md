# Loop: operating point of the whole deck at ff

## 1. Cause

The loop bench's tuning runs, the injection bench's tuning and injection
runs and the loop run are transients of the whole top level, and each must
start from the deck's operating point. At ff (1.89 V, -40 C) that operating
point fails direct Newton, gmin stepping and source stepping, and ngspice
falls back to 200 ns of transient with the sources on. The DAC, VFB and the
knob nodes (biased through about 0.3 Mohm, with 1 pF behind VFB) need
microseconds, so the fallback ends in mid-oscillation with VFB at about
0.94 V on code 32 and 1.14 V on code 63 against 1.19 and 1.45 V at DC. The
5 ns tuning runs then read the knob near its centre at any code: 3.9841 GHz
at band 15, code 32 and 3.9573 GHz at band 15, code 63 (section 4), where
the top level started from its operating point runs at 3.852 GHz on code 63
(osc-top-loads.md). At ff the loop needs 3.900 GHz.

Taken apart at ff, the DAC with the bias converges directly, and the core,
coil, injection block and buffer with VFB held converge by source stepping.
The divider and samplers reach an operating point alone only by gmin
stepping at tt and ss and only by the transient fallback at ff. With Newton
alone their logic nodes swing between about -1.08 and 0.39 V from one
iteration to the next (for example xdiv.nand, xdiv.pola, xsampi.clk), with
KLU and with the Sparse solver alike. This is the failure of a
minimum-length nfet held at zero Vds described in dac-direct-op.md.

## 2. Attempts

A .nodeset of every node of the whole deck at ff, band 15, code 32, taken
from the part decks of section 3, did not help. Direct Newton, both gmin
steppings and source stepping failed again, and the transient fallback ran
for 487 s and ended with VFB at 0.939 V and the tank at 0.62 and 1.68 V.
Earlier scratch decks had failed in the same way with .nodeset values taken
from the fallback's own state, and a `uic` restart from a saved state
started the DAC at the code of that state.

Raising rshunt to 1 Gohm in the divider's part deck did not give it a
direct operating point either.

## 3. Fix

Every deck of benches/loop.sh and benches/inject.sh now holds each node of
the top level by `.ic` during its operating point. The values come from
part decks that the bench cuts from the deck's own text just before the
run, with the other blocks left out of ilcm_top and 1 Tohm from every node
to ground, as listed in the following table.

| Part | Blocks kept | Held by a source | Nodes it gives |
|---|---|---|---|
| dac (loop bench only) | ilcm_bias, ilcm_dac | none | DAC, VFB |
| core | ilcm_bias, ilcm_inj, ilcm_osc, ilcm_coil, ilcm_buf | VFB at the dac part's level | every other node of the top level |
| div | ilcm_bias, ilcm_div, three ilcm_samp | OUTP, OUTN, CKS0 at the core part's levels | divider, samplers, their outputs |

The blocks meet only at gates and MIMs, so the union of the parts solves
the whole deck. With every node held, the deck's own operating point then
converges directly at every corner, solves the device internals and keeps
the deck's own sources and bench logic (the loop run's CKS0 precharge, its
code presets and its reference bridge). The holds are released when the
transient starts. A bench fails if the held operating point falls back to
a transient.

At ff the divider's logic keeps the state where its own 200 ns fallback
ends. That state differed from run to run (54 to 94 divider nodes moved by
more than 10 mV between three runs) and the fallback took from 24 s to
more than 3 minutes. The divider part therefore runs once for each CKS0
level in a bench run, and every later deck reuses its values. The divider
meets the tank only through its MIMs, so its state does not set the tank's
DC levels.

In the injection bench the DAC is already a source, so that bench has the
core and div parts only.

## 4. Runs

The tuning runs below were made by the loop bench's own `tune` function at
200 steps a cycle over 3 to 5 ns, with the netlist of this revision (scratch
harness under the run folder, schematic). The former figures come from the
same harness with the former benches/loop.sh, which at ff started from the
transient fallback.

| Corner, band, code | Former (GHz) | Held operating point (GHz) | Reference (GHz) | Held against reference or former |
|---|---|---|---|---|
| ff, 15, 32 | 3.98412 | 3.91140 | 3.91167 | -0.007% |
| ff, 15, 63 | 3.95726 | 3.85093 | 3.8519 | -0.025% |
| tt, 6, 32 | 4.0168020 | 4.0168016 | | -0.00001% |
| ss, 0, 32 | 4.0989663 | 4.0989656 | | -0.00002% |

The reference at band 15, code 63 is the whole top level started from its
operating point over 9 to 12 ns (osc-top-loads.md). The one at code 32 is a
12 ns scratch run started from the same held levels, read over 9 to 12 ns,
whose 3 to 5 ns reading agrees with the tuning run within 1 Hz. A 12 ns run
of the held deck at code 63 read 3.85100 GHz over 9 to 12 ns, 0.002% above
its tuning reading, so the window accounts for little of the difference. In
both ff runs the deck started with VFB at 1.1922 and 1.4502 V, the knob
nodes at 0.446 V and VBN at 0.887 V, the DC levels of the part decks.
Without the kick, the held deck at band 15, code 32 moved by at most 1.3 mV
in common mode over the first 0.5 ns. The tank's common mode then stayed
within 0.1 mV of its held level until the tank started from noise, and VFB
stayed within 0.06 mV. A tuning run at ff took 130 to 142 s with its
parts, against 770 to 791 s for the former runs.

`signoff sim signoff/ilcm.toml inject --corner ff` on this revision chose
band 15, code 32 (free-running 0.169% above 16 fref at 50 steps a cycle)
and gave the figures in the following table (schematic).

| Row | Figure | Limit | Result |
|---|---|---|---|
| inj_beta | 0.2333 | 0.15 to 0.3 | met |
| inj_c_over_a | 0.3155 | at most 0.3 | missed |
| inj_dip | 11.19% | at most 10% | missed |
| inj_window | 78.31 ps | 55 to 75 ps | missed |
| inj_width | 110.32 ps | 99 to 121 ps | met |
| inj_oxide | 1.989 V | at most 1.95 V | missed |
| inj_junction | 0.254 V | at most 0.3 V | met |

The 17 pulses landed from -1.470 to 1.455 rad of the half period, 93% of
it, with no gap wider than 0.29 rad. The CI run described in
loop-ff-range.md, which started from the transient fallback, covered 66%.

At tt and ss the same command gave the figures in the following table
(schematic). Run outside signoff at ss, band 0, code 32, the former and
the present benches/inject.sh agree within 0.0002 in beta, 0.0001 in
c_over_a, 0.005 percentage points in dip and 0.45 ps in window, with the same free-running
error (-0.1457%).

| Row | tt (band 6, code 32) | ss (band 0, code 32) |
|---|---|---|
| inj_beta | 0.1978 | 0.1244 |
| inj_c_over_a | 0.0075 | 0.3063 |
| inj_dip | 5.68% | 1.66% |
| inj_window | 23.22 ps | 21.89 ps |
| inj_width | 109.92 ps | 106.96 ps |
| inj_oxide | 1.926 V | 1.840 V |
| inj_junction | 0.176 V | 0.130 V |

## 5. Open: the loop run's start at ff

In a scratch copy of the loop run's deck at ff (band 15, code 63, stand-in
injection figures, 20 ps of transient) the held operating point converged
directly, but the transient stopped at its first time points with a time
step too small at an inverter output of ilcm_inj (centre_1, early_1 or
centre, depending on the deck). The same held deck started at tt. It also
started at ff with the code pins driven by constant sources instead of the
B sources that switch from the preset to the bench logic at 2 ns, and with
the Sparse solver instead of KLU, which made the run about twice as slow
at tt (51 against 25 s for 1 ns). Holding every node but those of
ilcm_inj, with that block solved by gmin stepping (290 s), gave the same
stop, so the stop does not come from the holds on the injection block. The
former deck without holds was still in its transient fallback after 30
minutes. The loop bench itself, in the CI run on a clean clone at band 15,
code 39 with the injection bench's own figures, started and ran all 41
cycles at ff and locked, so the stop belongs to the scratch deck's band,
code or stand-in figures. It was not traced further.

The loop bench itself was not run.
