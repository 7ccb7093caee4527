# DAC: ilcm_dac design and schematic results

## 1. Design

ilcm_dac sets VFB, the gate voltage of the core's feedback-capacitance knob, from the 6-bit CODE. A string of 63 graded res_high_po_2p85 segments gives 64 taps between about 0.25 and 0.95 V. A tree of LVT transmission gates, one level per CODE bit with a local inverter for each complement, selects one tap. An LVT PMOS source follower (five units in their own n-well) lifts the tap by one Vsg, about 0.5 V, and drives VFB, so the tree drives a single gate and the core's load never reaches the string.

Code 32 is regulated. A reference made of a knob switch device (nfet_01v8, L = 0.15) in weak inversion over an LVT diode gives REP, about 1.15 V at tt. One follower unit (XMF) at the output's current density sits on tap 32, and an OTA drives the top of the string through an LVT source follower until XMF's source equals REP. VFB at code 32 therefore equals REP at every band, the follower's own shift cancels, and the string's top end is a low-impedance node.

The string's foot is a 32 kohm res_high_po to VSS in parallel with a sink. The foot carries about half of the string current and follows T32, which the loop holds within 3% over the corners. The sink mirrors the current of an LVT follower whose source sits on a resistor, which is VBN less one Vgs over R and rises at ss and falls at ff. The sum gives a span 3.8% wider at ss and 2.7% narrower at ff than at tt. Four binary BAND cells (L = 2.25, each behind a 0.5 um switch) add sink current, so the span at band 15 is 11% wider than at band 0. The knob's gain in %/V falls as the bank adds capacitance.

The segments are graded against the core's knob sweeps at tt, ss and ff on bands 0, 8 and 15, for the least worst-case step with 1.04% reach each side of code 32.

Every loop has a defined state and the operating point converges directly, without gmin or source stepping, at every corner and crossing (dac-direct-op.md). The complement inverters and BAND switches use 0.5 um nfets for that. Decks holding the DAC need `.option itl1=500`.

## 2. Ports

The block follows the shared interface in the following table.

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| VBN | input | constant-gm bias, mirrored at L = 1 and used by the span follower |
| VBP | input | not used |
| CODE5 to CODE0 | input | CMOS code, CODE5 the MSB, higher code gives higher VFB |
| BAND3 to BAND0 | input | CMOS band, scales the string current |
| VFB | output | knob gate voltage, about 4 kohm output resistance, no DC load |

## 3. Transfer

The transfer below comes from benches/dac.sp (schematic, bias from ilcm_bias, the core's VFB filter and switch gates as load). dac.op_direct is 1 in every run, for codes 0, 32 and 63 on bands 0, 8 and 15.

| Run | Band 0, code 0 (V) | Code 32 (V) | Band 0, code 63 (V) | Band 15, code 0 (V) | Band 15, code 63 (V) | Step (mV) |
|---|---|---|---|---|---|---|
| tt | 0.837 | 1.149 | 1.388 | 0.800 | 1.412 | 6.9 to 12.4 |
| ss | 0.777 | 1.102 | 1.348 | 0.733 | 1.371 | 7.1 to 13.0 |
| ff | 0.890 | 1.193 | 1.426 | 0.856 | 1.450 | 6.8 to 12.0 |
| ss, -40 C | 0.990 | 1.273 | 1.488 | 0.958 | 1.509 | 6.3 to 11.2 |
| ff, 105 C, 1.71 V | 0.678 | 1.017 | 1.276 | 0.628 | 1.297 | 7.5 to 13.6 |

The oscillator bench (benches/osc.sh, schematic) measures the knob rows through these codes. Its figures with this DAC are given in the following table. The crossings were run with `signoff sim` and `--at temp=-40` (ss) or `--at temp=105 --at vdd=1.71` (ff), with the corner's resistors, capacitors, coil and reference frequency.

| Corner | fine_span (%) | band_overlap (%) | code_step (%) |
|---|---|---|---|
| tt | 1.130 | 79.4 | 0.0425 |
| ss | 1.044 | 55.3 | 0.0427 |
| ff | 1.156 | 99.4 | 0.0480 |
| ss, -40 C | 1.278 | 100.7 | 0.0524 |
| ff, 105 C, 1.71 V | 1.116 | 85.0 | 0.0444 |

fine_span and band_overlap meet their rows. The stretch row code_step (at most 0.04%) is missed at every corner and crossing. At ss, -40 C code 32 sits at 1.27 V and the reach is 1.28%, so the steps there are the largest. At ff the reach is 1.17 to 1.34%, wider than the row needs, and the steps alternate by about 0.002% between odd and even codes, with the largest (0.048%) from code 0 to 1 on band 15. The cause and the attempts are in dac-code-step.md.

## 4. Settling

The bench drives each CODE bit through two inverters with 60 ps edges and loads VFB with a copy of the core's filter (20 kohm res_high_po, 1 pF MIM) and both knob switch gates. A step counts as settled when VFB stays within half the smaller neighbouring code step. The single-code figure (dac.settle_ns) is the worse of 31 to 32 and 32 to 31, each from a settled state.

| Run | One code at VFB (ns) | One code at the knob gate (ns) | Full scale at VFB (ns) |
|---|---|---|---|
| tt | 3.3 | 9.1 | 119 |
| ss | 4.7 | 10.0 | 145 |
| ff | 2.7 | 7.0 | 92 |
| ss, -40 C | 3.4 | 13.2 | over 150 |
| ff, 105 C, 1.71 V | 4.1 | 6.8 | 89 |

A full-scale step misses the 10 ns budget, because the filter's charging current flows through the follower's output resistance (dac-full-scale-settle.md). The tracking loop moves one code at a time, and that case settles at VFB in under 5 ns everywhere.

## 5. Supply current

The block draws 72 uA at tt (129 uW), 68 uA at ss and 78 uA at ff. At ss at -40 C it draws 49 uA and at ff at 105 C and 1.71 V 106 uA.

## 6. Limits and open items

The code-32 reference moves further over the corners than the knob curves ask, which sets the largest code step (dac-code-step.md). A reference with a smaller corner shift is the next step.

The code-32 loop settles with a time constant near 25 ns after a band change, because its OTA drives 1 pF from 3.75 uA. The osc bench's 60 ns after a band change leaves code 0 of band 15 4 to 9 mV low. The band search waits 1,024 reference cycles, so the loop itself is not affected.

In benches/dac.sp the transfer sweep and the settling transient keep ngspice's usual fallbacks, because a DC sweep's first point at ss, -40 C can fail where the same point's op converges directly. The direct operating points are checked on their own before them.

The grading was made against the current core (about 1.07 to 1.45 V differential peak). A lower amplitude or coupled coil halves change the knob curves, and the string then needs a new grading.

Mismatch was not run on this version.
