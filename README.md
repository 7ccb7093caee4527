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

## 3. Results

Every figure below comes from the schematic (no layout is drawn yet) and
from `signoff run signoff/ilcm.toml`, or `signoff sim` of the loop bench, as
the run column says. The worst value over tt, ss and ff is given with its
corner; the typical value is given where the row holds at tt only. Rows of
the model, the logic and the flow are not measured yet and stand in
`signoff/pending`.

| Row | Limit | Result | Worst corner | Run | Source | Status |
|---|---|---|---|---|---|---|
| range_low | ≤ 3.9 GHz | 3.869 GHz | ff | osc bench, tt ss ff | schematic | met |
| range_high | ≥ 4.1 GHz | 4.193 GHz | ss | osc bench, tt ss ff | schematic | met |
| bank_step | ≤ 1.5% | 1.41% | ss | osc bench, tt ss ff | schematic | met |
| band_overlap | ≥ 25% | 66.5% | ss | osc bench through the DAC codes | schematic | met |
| fine_span | ≥ 1.0% | 1.064% | ff | osc bench through the DAC codes | schematic | met |
| start_margin | ≥ 2 | 2.26 | ss | osc bench, AC admittance at the operating point | schematic | met |
| code_step (stretch) | ≤ 0.04% | 0.0427% | ss | osc bench through the DAC codes | schematic | missed (stretch) |
| bias_startup | ≤ 2 µs | 0.934 µs | ss | bias bench, 1 µs supply ramp | schematic | met |
| duty | 47 to 53% | 49.16 to 50.96% | ss, sample 12 | buffer bench, 20 mismatch samples a corner | schematic | met |
| buffer_swing | ≥ 300 mV | 526 mV | ff | buffer bench | schematic | met |
| lock_typical | locked | locked (42 ppm, phase within 2.64 ps over the last 16 cycles) | tt | loop bench, `signoff sim signoff/ilcm.toml loop --corner tt` | schematic | met |
| lock_corners | locked | locked at tt; ss slips (2054 ppm); ff not measured (operating point) | ss, ff | loop bench | schematic | pending |
| spur | ≤ −40 dBc | −29.1 dBc | tt | loop bench, last 16 cycles | schematic | pending |
| dj | ≤ 3 ps | 13.1 ps | tt | loop bench, noiseless, last 16 cycles | schematic | pending |
| power (analog blocks only) | ≤ 20 mW whole IP | 14.2 mW | tt | loop bench, VDD times mean supply current | schematic | pending (logic power not measured) |

CT sits at 1.18 V at tt (1.10 V at ss, 1.29 V at ff), and the core draws
1.51 mA at tt, from the osc bench. The tank swings 1.07 to 1.45 V
differential peak at tt, above the plan's 1.0 V (see
`doc/notes/osc-amplitude.md`).

In the loop run at tt the core started at band 8, code 30, 0.0002% from
16 fref free-running, and the tracking filter held the code within two
steps. The lock transient below (`doc/plots/lock_transient.png`) shows the
phase error per reference cycle after the bench applies the 30 ps error. In
the first five cycles the core moves by more than the 30 ps applied before
it settles, which is not analysed yet. Until the sequencer exists, the bench
itself picks the divider's lock state by delaying the reference once by
whole half output periods (`benches/loop_stim.sv`).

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
(it needs gnuplot). `make crossings` runs the block benches at the corner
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
