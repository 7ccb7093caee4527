# DAC: code step on the re-centred core

## 1. Design

The lower half of the string (codes 0 to 32) carries the VNL sinks alone, a copy of VBN's current, so its span is a fixed current times res_high_po and follows the resistor corner. XRM (185 kohm from T32 to VSS) adds about 3.5 uA to the upper half, which leaves that span closer to flat over the corners. Each BAND unit adds 0.31 uA to the sinks, 3.4% of their current at band 0. The top-end loop still holds code 32 on REP, and the grading (res_high_po_2p85, 5.85 um at code 0 down to 1.39 um at code 63) was computed against the core's knob curves with the tank loads. The knob filter in ilcm_osc is now 1 kohm (XRFB) into the same 1 pF (XCFB).

The spans at the DAC output are listed in the table below, in volts, as read by the osc bench.

| Corner | Band 0 below / above code 32 | Band 15 below / above code 32 |
|---|---|---|
| tt | 0.202 / 0.137 | 0.312 / 0.187 |
| ss | 0.235 / 0.151 | 0.362 / 0.203 |
| ff | 0.173 / 0.125 | 0.277 / 0.175 |

## 2. Cause

The string was graded for the former core. On the re-centred core with the real tank loads its spans were 0.31 V below and 0.24 V above code 32 at tt band 0, far wider than the knob needs, and nearly equal over the corners (ss against ff 1.07) and the bands (band 15 12% wider than band 0). The knob asks for much more. Its gain at code 32 is 7.2 %/V at tt, 5.6 %/V at ss and 8.5 %/V at ff on band 0, about 30% lower on band 15, and it rises about threefold from 0.75 to 1.35 V. For 1.05% reach each side of code 32 the core needs the spans below, in volts.

| Corner | Band 0 below / above | Band 15 below / above |
|---|---|---|
| tt | 0.169 / 0.132 | 0.248 / 0.176 |
| ss | 0.248 / 0.153 | 0.389 / 0.183 |
| ff | 0.133 / 0.121 | 0.203 / 0.178 |

So the lower half must widen 1.9 times from ff to ss and 1.5 times from band 0 to band 15, while the upper half needs only 1.27 times from ff to ss at band 0 and none at band 15. A single string current cannot do both, and the old foot resistor (32 kohm, T0 to VSS) carried a current that rose at ff, against the trend.

## 3. Attempts

The span laws were compared through a model of the bench, with the knob curves fitted to the osc bench tables and private knob sweeps (bands 0 and 15, every corner), a common grading per half set for the least worst-case step, and each span scaled until the worst corner and band reached 1.0% (1.02% for the built string). The predicted and measured largest steps are listed below.

| Span law | Predicted step (%) | Measured code_step tt / ss / ff (%) |
|---|---|---|
| Former string and currents | | 0.0703 / 0.0702 / 0.0779 |
| Each corner and band scaled freely (bound) | 0.0355 | |
| One fixed current, BAND +45% | 0.0469 | |
| Former span current (VBN less an LVT Vgs, over R) | 0.0456 | |
| Sinks below, T32 over R above, BAND +51% | 0.0430 | |
| As built, from private DAC op tables | 0.0434 | |
| As built, 16 um BAND switches | | 0.0580 / 0.0448 / not run |
| As built, 0.84 um BAND switches | | 0.0433 / 0.0419 / 0.0465 |
| As built, 2 um BAND switches | | 0.0436 / 0.0428 / 0.0475 |
| Sinks less a VDD resistor at T0 | 0.0442 to 0.0503 | not built |

A stronger law for the lower half, made by feeding T0 from VDD through a resistor, brings that half to 0.038%, but the upper half inherits the law and rises to 0.044 to 0.050%, so it was not built.

The measured steps exceed the static prediction by up to 0.003% because the bench samples VFB 19 ns after each code change. Every code change kicks the whole string (T0 up 8 mV at code 8, 17 mV at code 32), the top-end loop integrates the kick on T32 and returns with its 20 ns time constant, and VFB at codes 8, 16, 24 and so on reads 0.3 to 1.9 mV low. On the upper half, where a code is 4 mV, that is up to 25% of a step. The same happened with the former string. Loop and string variants were run as private transients of the DAC alone with the bench's own stimulus (tt), which reproduce the bench's VFB table to 0.01 mV. The predicted largest step at bands 0 and 15 is listed below.

| Variant | Band 0 / band 15 (%) |
|---|---|
| 16 um BAND switches | 0.0423 / 0.0574 |
| 0.84 um BAND switches | 0.0420 / 0.0433 |
| XCC 0.2 pF | 0.0617 / 0.0489 |
| XCC 0.5 pF, OTA tail 7.5 uA | 0.0560 / 0.0504 |
| OTA tail 7.5 uA | 0.0454 / 0.0433 |
| String in res_high_po_5p73 at twice the current | 0.0414 / 0.0490 |

A faster loop follows the kick further and is worse. The 16 um BAND switches first threw T32 55 mV up on a band change, before the added sink current took it 50 mV down, so code 0 of band 15 was still 10 mV low 60 ns later. Switches of 0.84 um removed that, but with them the direct operating point failed at ff (band 0, codes 0 and 32), the top-end loop's tail node running to -6 V. Private direct-op decks (the dac bench's own deck up to its op loop) then passed with 2 um switches at tt, ss, ff, ss at -40 C, ff at 105 C and 1.71 V, and ff at 1.71 V, so 2 um was built. A foot resistor (185 kohm to VSS) with 0.84 um switches failed at ss, -40 C. The 2 um switches leave a larger kick at the band change, and the largest step at ff is the first one of band 15 (0.0475%, against 0.046% elsewhere).

The largest step therefore sits at 0.043 to 0.048%, above the 0.04% row at every corner. Below 0.045% at ff needs a lower-half law nearer the knob's (1.9 times from ff to ss) without passing it to the upper half, and a quieter code change at the string. The reach is least at ss above code 32 (1.027%) and at ff below it (1.023%).

## 4. Knob settling

With XRFB at 20 kohm and about 4 kohm of follower output, the knob filter has a 24 ns time constant. The 1 pF sets the ripple at the switch gates, because the gates' second-harmonic current flows in XCFB (about 20 ohm at 8 GHz) and not in XRFB. With 1 kohm the ripple at VFB grows to about 5 mV peak to peak and dac_check_pct (DAC against an ideal source at code 32) reads 0.006, 0.008 and 0.003% at tt, ss and ff, against 0.002 to 0.004% before.

The table below gives the settling read from the frequency per reference period (4 ns) in a private transient of core, coil, tank loads and DAC at tt, band 0, with code 32 to 33 at 40 ns and 33 to 41 at 100 ns. The DAC in these runs had the 0.84 um BAND switches, which do not switch here.

| XRFB | One code, to half a code | Eight codes, to half a code | Time constant | VFB ripple | VFBI ripple |
|---|---|---|---|---|---|
| 20 kohm | 20 ns | 60 ns | 17 ns | 0.3 mV | 11.0 mV |
| 1 kohm | 8 ns | 28 ns | 9 ns | 4.6 mV | 10.5 mV |

The 5 ns aimed for is not reached. What remains is the DAC's own recovery from the code-change kick of section 3, since VFB at the follower still creeps by 3 mV over the 20 ns after a one-code step. A smaller XRFB or a stronger follower does not shorten it.

## 5. Runs

Schematic throughout. The osc figures, before and after, come from `signoff sim signoff/ilcm.toml osc --corner tt|ss|ff` and the dac figures from `signoff sim signoff/ilcm.toml dac --corner tt|ss|ff`. The knob curves, the DAC tables, the DAC transients, the direct-op checks and the settling runs are private scratch decks built from the benches' own circuits (core, coil, divider input and buffer loads, the same bias), with the signoff header and ngspice settings of each corner. The figures after the change are listed below.

| Figure | tt | ss | ff |
|---|---|---|---|
| code_step (%) | 0.0436 | 0.0428 | 0.0475 |
| fine_span (%) | 1.081 | 1.027 | 1.023 |
| f_low, f_high (GHz) | 3.620, 4.367 | 3.394, 4.134 | 3.866, 4.605 |
| bank_step (%) | 1.302 | 1.455 | 1.294 |
| band_overlap (%) | 79.8 | 44.6 | 86.3 |
| start_margin | 2.33 | 2.06 | 2.74 |
| max oxide, junction (V) | 1.818, 0.201 | 1.729, 0.142 | 1.903, 0.265 |
| dac_check (%) | 0.0063 | 0.0078 | 0.0026 |
| dac op_direct | 1 | 1 | 1 |
| dac settle_ns, settle_fs_ns | 4.3, 122 | 5.4, 150 | 3.9, 93 |

The start margin at ss fell from 2.09 to 2.06, and band_overlap from 122 to 45% at ss, with the narrower span. The dac bench still models the core's filter as 20 kohm and 1 pF, so its settle_knob_ns (9.1, 12.0, 6.1 ns) reads the former filter. With the constant-gm bias of the dac bench the spans equal the osc bench's (0.202 and 0.136 V at tt, 0.236 and 0.152 V at ss, band 0).
