# potter-ilcm

potter-ilcm is a 4 GHz injection-locked clock multiplier for the receive side
of a die-to-die link, on SKY130 at 1.8 V ±5% from −40 to 105 °C. It takes the
forwarded 250 MHz clock (243.75 to 256.25 MHz) and multiplies it by 16 into a
low-spur differential clock for the lane samplers. The oscillator is a
Class-C LC core whose cross-coupled feedback capacitance is itself tunable:
each drain couples to the opposite gate through a fixed MIM capacitor in
parallel with an NMOS-switched MIM section, so the series combination with
the gate capacitance becomes a fine, continuous frequency knob beside the
4-bit tank bank. Each reference edge fires a short pulse that shorts the
tank through an LVT switch and pulls the core into phase. A bang-bang
integral loop on the in-phase sampler keeps the free-running frequency at
16 fref through a 6-bit string DAC on the knob.

## 1. Block diagram

The signal path is shown below.

```
 REF ─► receiver ─┬─► delay ─► NAND ─► driver ─► INJ ─────────┐
                  ├─► /4 ─► CK4 (logic clock)                 ▼
                  └─► centre delay, driver, replica   core: LVT pair, Cf knob, 4-bit bank,
                      switch on CT ─► CKS0             INJ switch, LVT diode to CT ◄── coil (pi, Q 10, k 0.6)
                                       ▼                       │ OUTP/OUTN
 logic ◄── BBI, BBQ ◄── 2 samplers ◄── CKS, D16I, D16Q ◄─ TSPC ◄─ CML /2 ◄─┤
   ├─► BAND[3:0] ─► bank                                                    └─► CML buffer ─► lane
   └─► CODE[5:0] ─► string DAC ─► VFB ─► knob       constant-gm bias ─► every block
```

## 2. Blocks

Each analog block is one hand-written ngspice subcircuit under `circuits/`,
joined in `circuits/ilcm_top.spice`. The blocks are listed in the following
table.

| Block | File | Function |
|---|---|---|
| ilcm_bias | `circuits/ilcm_bias.spice` | Constant-gm cell with a start-up branch, 50 µA units on VBN and VBP |
| ilcm_inj | `circuits/ilcm_inj.spice` | Receiver, current-starved delay and driver for INJ, CKS0 through a replica switch on CT, CK4 |
| ilcm_osc | `circuits/ilcm_osc.spice` | Class-C core with a tail that grows with the band, feedback-capacitance knob, 4-bit bank, LVT diode centre tap, injection switch in its p-well |
| ilcm_coil | `circuits/ilcm_coil.spice` | Pi model of the coil, 5 nH differential, Q of 10, halves coupled at k = 0.6 |
| ilcm_div | `circuits/ilcm_div.spice` | CML /2, TSPC to /16 (I and Q) and /64, CKS replica, POL and SLIP through two synchronising stages |
| ilcm_samp | `circuits/ilcm_samp.spice` | StrongARM sampler with SR latch (BBI and BBQ) |
| ilcm_dac | `circuits/ilcm_dac.spice` | 6-bit res_high_po string DAC, replica-referenced top, string current scaled by BAND |
| ilcm_buf | `circuits/ilcm_buf.spice` | Two resistor-loaded CML stages with the bypass mux |
| ilcm_track | `rtl/ilcm_track.sv` | Bang-bang integral tracking filter (SystemVerilog) |
| ilcm_ctrl | `rtl/ilcm_ctrl.sv` | Control logic: start-up sequencer, band search on D64, frequency acquisition, ALIGN, detector calibration, loss of reference, APB registers (`doc/datasheet-registers.rst`) |
| model | `model/` | Phase-domain model around the Verilated ilcm_ctrl, a library and the `ilcm_model` command (`doc/model.md`) |

## 3. Results

Every figure below comes from the schematic (no layout is drawn yet) and
from one `.ci/run` on a clean clone of the revision with the loop bench
in 32 cycles, which runs `signoff run signoff/ilcm.toml`. The worst value over tt, ss and ff is
given with its corner. Rows of the model, the logic and the flow are not
measured yet and stand in `signoff/pending` with every row that is not met.

| Row | Limit | Result | Worst corner | Run | Status |
|---|---|---|---|---|---|
| range_low | ≤ 3.9 GHz | 3.866 GHz | ff | osc bench | met |
| range_high | ≥ 4.1 GHz | 4.134 GHz | ss | osc bench | met |
| bank_step | ≤ 1.5% | 1.455% | ss | osc bench | met |
| band_overlap | ≥ 25% | 44.6% | ss | osc bench through the DAC codes | met |
| fine_span | ≥ 1.0% | 1.023% | ff | osc bench through the DAC codes | met |
| start_margin | ≥ 2 | 2.062 | ss | osc bench, AC admittance at the operating point | met |
| code_step (stretch) | ≤ 0.04% | 0.0475% | ff | osc bench through the DAC codes | missed (stretch) |
| bias_startup | ≤ 2 µs | 0.934 µs | ss | bias bench, 1 µs supply ramp | met |
| duty | 47 to 53% | 49.16 to 50.96% | ss, sample 12 | buffer bench, 20 mismatch samples a corner | met |
| buffer_swing | ≥ 300 mV | 526 mV | ff | buffer bench | met |
| lock_typical | locked | locked, recovery 0.85, decay 0.825 against 0.802, last change 0.006 ps | tt | loop bench | met |
| lock_corners | locked | locked at tt, not at ss (recovery 0.41) or ff (0.79), whose starts are not at rest | tt, ss, ff | loop bench | pending |
| spur | ≤ −40 dBc | −43.0 dBc (tt −54.9, ff −49.0 dBc) | ss | loop bench, last 16 cycles | met |
| dj | ≤ 3 ps | 3.23 ps (tt 1.47, ss 1.25 ps) | ff | loop bench, noiseless, worst reference period of the last 16 | pending |
| power (analog blocks only) | ≤ 20 mW whole IP | 13.8 mW | tt | loop bench, VDD times mean supply current | pending (logic power not measured) |

The project's own rows hold the budgets of the injection path and the
core's device stress. They are given in the following table, from the
same CI run, all from the schematic.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| inj_beta | 0.15 to 0.30 | 0.198 | 0.124 | 0.233 | pending |
| inj_c_over_a | ≤ 0.3 | 0.021 | 0.301 | 0.323 | pending |
| inj_dip | ≤ 10% | 5.5% | 1.6% | 11.1% | pending |
| inj_window | 55 to 75 ps | 19.7 ps | 19.2 ps | 71.8 ps | pending |
| inj_width | 99 to 121 ps | 109.9 ps | 107.0 ps | 110.3 ps | met |
| inj_oxide | ≤ 1.95 V | 1.926 V | 1.840 V | 1.989 V | pending |
| inj_junction | ≤ 0.3 V | 0.175 V | 0.130 V | 0.254 V | met |
| inj_gate_width | 99 to 121 ps | 109.0 ps | 105.8 ps | 109.8 ps | met |
| osc_oxide | ≤ 1.95 V | 1.818 V | 1.729 V | 1.903 V | met |
| osc_junction | ≤ 0.3 V | 0.201 V | 0.142 V | 0.265 V | met |
| dac_op_direct | 1 | 1 | 1 | 1 | met |
| div_fmax | ≥ 4.84 GHz | 6.8 GHz | 5.6 GHz | 7.6 GHz | met |

The injection path is the first cut of the redesign in
`doc/notes/inj-design.md`. At tt its correction per cycle is 0.198 with
a lock range of 0.097% on the smaller side, and the tank swings 0.95 V
differential peak on the injection bench. CT sits at 1.06 V at tt (0.97 V
at ss, 1.19 V at ff), one LVT NMOS Vgs below VDD. The injection bench's
per-pulse transfer at each corner is plotted below
(`doc/plots/injection_transfer.png`).

The loop bench runs 32 reference cycles in all, at 200 steps a cycle from
the held operating point: the first edge placed on the free-running tank
so that the pulse lands on the transfer's zero, the lock-state choice on
the second edge, the 10 ps step on the fifth and spur and dj over the last
16. It judges lock by the decision of architecture section 4. After the
step the lane must come back to within 20% of the step of the rest that
its settle before the step heads for, the ratio of successive changes
must lie within 20% of 1 - beta from the bench's own injection fit, and
the last change must be below 0.1 ps a cycle. Clean clocks at 0, ±5, ±42
and ±100 ppm read unlocked in the measurement tests
(`doc/notes/loop-lock-decision.md`). In the CI run on a clean clone the
core locks at tt (band 6, code 42, -0.0088% from 16 fref), decays by 0.825
a cycle against 1 - beta = 0.802, recovers 85% of the step and ends at
0.006 ps a cycle, with spur -54.9 dBc and dj 1.47 ps. The sampler changes
its decision where the tank passes 3.4 ps from the transfer's lock point
(toff_ps). At ss (band 0, code 30) and ff (band 15, code 39) the cores
follow the step and decay within the margin, but neither starts at rest.
The ss lane creeps back by 0.07 ps a cycle after its decay and recovers
41% of the step, the ff lane recovers 79%, so both read unlocked. ss gives
spur -43.0 dBc and dj 1.25 ps, ff -49.0 dBc and 3.23 ps, with the tank
dipping more at ff (AM -35.7 dBc on the tank).
In that CI run `make test` took 30 minutes on 8 cores and the ngspice
analyses 114 CPU minutes, 76 of them in the loop bench (about 25 a corner,
`doc/notes/loop-cpu.md`). `.ci/run` prints each bench's CPU time and share.
The divider's CKS replica still takes CKS0 through an AC coupling, so the
bench holds CKS0 at its running mean until the first edge, and the
DC-coupled input is not built yet (cks_path in `signoff/pending`).
BBI's changes are printed and not required, since the detector's offset
is judged on its own, and the tracking filter steps only on 16 net votes
of BBI, 64 reference cycles apart, so it holds its code through the run
(`doc/notes/loop-lock-attempts.md`). Runs with no step (`make rest`, schematic)
show that the start is not at rest. Over the last 16 cycles the lane still
moves by up to 0.050 ps (tt), 0.298 ps (ss) and 0.044 ps (ff) a cycle,
because the gate bias with the tail and the knob's switch nodes settle
slowly from the held operating point, and three starts from settled
values did not reach rest (`doc/notes/loop-rest.md`). The lock transient
below shows the tank's phase against the pulse centre and the code for
every cycle of the tt run from the lock-state choice on.

Until the sequencer exists, the bench itself picks the divider's lock state
by delaying the reference once by whole half output periods
(`benches/loop_stim.sv`). The divider's own POL and SLIP steps are run by
`benches/divstep.sp` through `signoff sim` (schematic). At ff all 32 states
are reached with no pulse under 231 ps, and at tt every event after the
first SLIP steps right. At ss POL steps by one state only 7 times in 32 and
the converter's output carries a 45.8 ps pulse, so the retimed swap is still
open (`doc/notes/div-pol-retime.md`).

![injection transfer](doc/plots/injection_transfer.png)

![lock transient](doc/plots/lock_transient.png)

![tuning curves](doc/plots/tuning_curves.png)

## 4. Use

The project needs `signoff`, the sign-off command of this workplace, with
ngspice 45 (with XSPICE and the Icarus co-simulation library), Icarus
Verilog, Verilator, g++ and GNU make, and the SKY130 PDK under `$PDK_ROOT`.
Only a final line of `SIGNOFF PASS` from `signoff run` is signed off. While
items stand in `signoff/pending`, the verdict is `SIGNOFF OPEN`.

Two commands do all the work on a fresh machine:

```
make          # builds everything and runs the closed loop at the typical corner
make test     # unit tests, the logic testbench, then signoff run on each configuration in signoff/
```

`make plots` redraws the committed plots in `doc/plots/` from the last runs
(it needs gnuplot). `make profile` reruns 2 ns of the last `make loop` deck
with one block left out at a time and prints the CPU a time point of each.
`make rest` runs the loop at tt, ss and ff with no step and prints how far the
phase and the slow nodes still move over the last 16 cycles. `make crossings` runs the block benches at the corner
crossings (slow and cold, fast and hot at 1.71 V, passives against the
transistors) outside CI and writes `doc/crossings.md`. `.ci/run` installs the packages it uses and calls
`make test`.

## 5. Repository

The folders are listed in the following table.

| Folder | Contents |
|---|---|
| `circuits/` | One ngspice subcircuit a block, and the top level |
| `benches/` | Benches (plain ngspice decks and the loop script), bring-up models in `benches/behav/` |
| `rtl/` | Logic and its testbench |
| `measure/` | C++17 measurement code and its unit tests |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design notes and plots |
| `tests/cases/` | Test inputs written for the project |
