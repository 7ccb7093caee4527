# DAC: ilcm_dac design and schematic results

## 1. Design

ilcm_dac sets VFB, the gate voltage of the core's feedback-capacitance knob, from the 6-bit CODE. A string of 63 graded res_high_po_2p85 segments gives 64 taps between about 0.25 and 1.0 V. A tree of LVT transmission gates, one level per CODE bit with a local inverter for each complement, selects one tap. An LVT PMOS source follower in its own n-well lifts the tap by one Vsg (about 0.5 V) and drives VFB, so the tree drives a single gate and the core's load never reaches the string. The gates work at the string's level because at 0.8 to 1.45 V, where the knob acts, neither half of a gate conducts well from a 1.71 V supply.

Code 32 is regulated. A reference made of a knob switch device (nfet_01v8, L = 0.15) in weak inversion over an LVT diode gives about 1.16 V at tt. One unit of the output follower at the same current density sits beside it, and an OTA drives tap 32 through an NMOS follower until that unit's source equals the reference. VFB at code 32 therefore equals the reference, and the follower's own shift cancels.

The lower half of the string (codes 0 to 32) carries the constant-gm current, so its span follows the resistor corner. The upper half carries VBN divided by a res_high_po resistor, held by a second loop, so its span does not. The core's measured curves of frequency against VFB ask for this mix: the steep upper part must keep its span over corners, while the flat lower part needs a wider span at ss and a narrower one at ff. Each segment is sized so that one code moves the frequency by the same share on those curves at tt, ss and ff and bands 0, 7 and 15, with at least 1.06% each side of code 32.

BAND and VBP are not used. Between bands the knob curves differ in shape, and a BAND-weighted span gave no smaller worst step in the grading.

## 2. Ports

The block follows the shared interface in the following table.

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| VBN | input | constant-gm bias, mirrored at L = 1 and used as the VBN/R reference |
| VBP | input | not used |
| CODE5 to CODE0 | input | CMOS code, CODE5 the MSB, higher code gives higher VFB |
| BAND3 to BAND0 | input | not used |
| VFB | output | knob gate voltage, about 4 kohm output resistance, no DC load |

## 3. Transfer

The transfer below comes from benches/dac.sp (schematic, bias from ilcm_bias, core's VFB filter and switch gates as load). VFB is the same at bands 0 and 15. Every corner and crossing run is monotonic.

| Run | Code 0 (V) | Code 16 (V) | Code 32 (V) | Code 48 (V) | Code 63 (V) | Step (mV) |
|---|---|---|---|---|---|---|
| tt | 0.844 | 1.010 | 1.156 | 1.286 | 1.396 | 7.1 to 11.2 |
| ss | 0.751 | 0.944 | 1.114 | 1.249 | 1.363 | 7.4 to 13.0 |
| ff | 0.925 | 1.071 | 1.198 | 1.324 | 1.430 | 6.9 to 9.7 |
| ss, -40 C, 1.71 V | 1.064 | 1.180 | 1.281 | 1.412 | 1.522 | 5.9 to 8.4 |
| ff, 105 C, 1.71 V | 0.601 | 0.832 | 1.035 | 1.169 | 1.281 | 7.3 to 15.4 |

The oscillator bench (benches/osc.sh, schematic) measures the knob rows through these codes. Its figures with this DAC are given in the following table.

| Corner | fine_span (%) | band_overlap (%) | code_step (%) |
|---|---|---|---|
| tt | 1.105 | 84.3 | 0.0385 |
| ss | 1.057 | 68.2 | 0.0397 |
| ff | 1.056 | 84.8 | 0.0423 |

fine_span and band_overlap meet their rows at every corner. The stretch row code_step (at most 0.04%) is missed at ff, where the largest steps are 32 to 33 and 57 to 58 on band 0. The grading predicted 0.039% there from the knob sweeps, which have a point every 50 mV. The difference was not traced further, and the knob's shape between those points is the likely cause.

## 4. Settling

The bench drives each CODE bit through two kit inverters with 60 ps edges and loads VFB with a copy of the core's filter (20 kohm res_high_po, 1 pF MIM) and both knob switch gates. A step counts as settled when VFB stays within half the smaller neighbouring code step. The single-code figure (dac.settle_ns) is the worse of 31 to 32 and 32 to 31, each from a settled state.

| Run | One code at VFB (ns) | One code at the knob gate (ns) | Full scale at VFB (ns) |
|---|---|---|---|
| tt | 2.5 | 12.0 | 114 |
| ss | 3.7 | 18.5 | 143 |
| ff | 2.3 | 7.9 | 86 |
| ss, -40 C, 1.71 V | 4.4 | 6.9 | 142 |
| ff, 105 C, 1.71 V | 2.6 | 19.5 | 91 |

A full-scale step is limited by the core's filter: VFB can run ahead of the 1 pF only by the follower's resistance times the filter current, and the knob gate itself follows with a 20 ns time constant. The tracking loop moves one code at a time, and that case settles at VFB in under 5 ns everywhere.

## 5. Supply current

The block draws 91 uA at tt (164 uW), 89 uA at ss and 96 uA at ff, all from the constant-gm mirrors. At ff, 105 C, 1.71 V, where the bias units run at 1.5 times typical, it draws 144 uA.

## 6. Limits and open items

The code-32 reference relies on its temperature slope to cancel the process shift at the specification's corners, which pair slow with hot and fast with cold. At the crossings code 32 moves to 1.28 V (ss, -40 C) and 1.04 V (ff, 105 C, 1.71 V). The DAC keeps working there, but no knob sweep exists at those crossings, so whether the reach still holds there is not known.

Every operating point of a deck that holds the DAC needs ngspice's gmin stepping, with ideal or ilcm_bias bias, and it converges that way at every corner and crossing that was run. A .nodeset of the bias, reference and loop nodes lets it converge directly at tt, ss and ff at 105 C, 1.71 V, but not at ff or ss at -40 C, so none is placed in the circuit.

The grading was made against the knob curves of the 300 fF section. Any change of the knob section, its bias or its filter needs a new grading.

Mismatch was not part of the grading. In 20 mismatch samples of benches/dac.sp at tt, code 32 had a mean of 1.159 V with a sigma of 16 mV, every sample was monotonic with a least step of 6.9 mV, and one-code steps settled in 2.4 to 2.8 ns. Read against the core's tt knob sweeps, the least reach over the samples was 1.036% and the largest step 0.043%.
