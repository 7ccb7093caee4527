# Injection path and detector: design

## 1. Design

The centre tap is set by a diode-connected LVT NMOS from VDD, so CT = VDD − Vgs. The injection switch is an LVT NMOS of the same length in the same p-well, and its gate is driven to VDD. At the tank's crossing, where both drains sit at CT, the switch sees the diode's own Vgs and body bias at every corner, so its overdrive at the crossing is the diode's overdrive less the diode's drain-induced threshold shift. The p-well sits at 0.7·CT from a resistor divider, which keeps the switch's drains within 0.3 V of forward bias at the troughs.

The gate pulse is 110 ps wide at half VDD. CKS0 leaves the pulse generator through the centre chain, a copy of the early driver and of the output NOR, and a replica of the switch whose channel sits on CT and whose body sits on the p-well. The changed devices are listed in the following table.

| Instance | Device | Size | Terminals | Reason |
|---|---|---|---|---|
| XMC (ilcm_osc) | nfet_01v8_lvt | w=60 l=0.15 nf=15 | D,G = VDD, S = CT, B = VPW | CT diode, Vov 0.10 to 0.24 V at 1.2 mA |
| XCC (ilcm_osc) | cap_mim_m3_1 | w=32 l=32 | CT, VSS | kept, 2.1 pF |
| XRV1..XRV10 (ilcm_osc) | res_high_po_0p35 | l=4.6 each | CT to VSS, VPW at the seventh from VSS | VPW = 0.7·CT, about 50 kΩ |
| XCV (ilcm_osc) | cap_mim_m3_1 | w=22 l=22 | VPW, VSS | 1 pF against the drain junctions' second harmonic |
| XMI (ilcm_osc) | nfet_01v8_lvt | w=8 l=0.15 nf=2 | OUTP, INJ, OUTN, B = VPW | switch |
| CDPW (ilcm_osc) | capacitor | 71 fF | VPW, VDD | p-well to deep n-well, 200 µm² and 60 µm, at bias (section 2.2) |
| Xlm, Xls (ilcm_inj) | nfet_01v8 | w=9.1 and 3.18 | late chain, first stage | 110 ps gate pulse |
| Xcd (ilcm_inj) | nfet_01v8 | w=11.3 nf=2 | centre_r load | CKS0 on the INJ centre |
| XR (ilcm_inj) | nfet_01v8_lvt | w=8 l=0.15 nf=2 | D,S = CT, G = CKS0, B = VPW | CKS0 load equal to the switch gate at the crossing |

ilcm_osc gains the port VPW after CT, and ilcm_inj gains CT and VPW after INJEN, so the replica's channel and body are the core's own nodes. The PMOS diode of the first cut is removed.

## 2. Centre tap and switch

### 2.1 Levels

DC runs of the diode and the switch at 1.2 mA over the corners and crossings give the levels below. CT runs from 0.90 V (ss, 1.71 V, −40 °C) to 1.24 V (ff, 1.89 V, 105 °C) and is 1.07 V at tt. The switch's overdrive at the crossing runs from 37 to 202 mV, 114 mV at tt. Its conductance at the crossing is 0.74 to 1.19 mS, and it rises 2.0 to 3.6× toward the peaks.

### 2.2 P-well junction

The kit's pw2dn diode stalls every transient that holds it, at about 15 Newton iterations a time point, and it was the cause of the tolerances the first cut's loop deck needed (inj-pwell-diode.md). The junction stays reverse-biased by 0.8 V or more, so it is held as its capacitance at bias. The core-plus-injection decks run at default tolerances with trap and KLU.

## 3. Gate pulse

The pulse is set by late − early, two starved discharges from the same mirror of two VBP units. At the sign-off corners the process and temperature terms cancel, so the width holds within 3% of tt. At the crossings it does not (inj-bias-temperature.md), and no temperature-flat leg or trim is built (inj-width-current.md). The edges are 25 and 26 ps from 20 to 80% at tt. The gate pulse is 110 ps instead of the 80 ps first intended, because at 85 ps it never reached VDD and β fell short (inj-gate-window.md).

## 4. Measured figures

The injection bench (benches/inject.sh) runs the bias, pulse generator, core, coil, divider, samplers and buffer in one transient, with VFB held at the DAC's own level through its output resistance. The free-running core at code 32, on the band nearest 16 fref, takes 17 pulses whose phases walk through the half period, and ilcm_measure fits the kicks. The results with the revised core (amplitude set near 1.0 V through its tail, coupled coil halves) are given in the following table.

| Figure | tt | ss | ff | Budget |
|---|---|---|---|---|
| band, free-running error (%) | 6, +0.32 | 0, −0.39 | 15, +1.18 | |
| amp_v (V) | 0.85 | 0.72 | 1.09 | about 1.0 |
| ct_v (V) | 1.064 | 0.966 | 1.165 | |
| ct_ripple_mv (mV) | 34 | 22 | 49 | |
| drain_min_v, drain_max_v (V) | 0.62, 1.48 | 0.60, 1.32 | 0.60, 1.69 | |
| beta | 0.178 | 0.106 | 0.207 | 0.15 to 0.30, 2× spread |
| c_over_a | −0.32 | 0.19 | −0.52 | within ±0.3 |
| dip_pct (%) | 5.5 | 0.8 | 13.5 | ≤ 10 |
| lock_range_pct (%) | 0.064 | 0.043 | 0.058 | |
| window_ps (ps) | 18.6 | 18.7 | 24.7 | 55 to 75 |
| pulse_width_ps (ps) | 109.9 | 107.0 | 110.1 | 99 to 121 |
| max_oxide_v (V) | 1.93 | 1.84 | 1.99 | ≤ 1.95 |
| max_junction_fwd_v (V) | 0.13 | 0.13 | 0.22 | ≤ 0.3 |

With the first-cut core (1.06 V at tt), the bench gives β 0.090, c/A 0.91, a dip of 6.9% and a window of 43 ps at tt. At ss its transfer has |c| ≥ A, so it has no stable point and the fit fails. At ff its tuning runs took about 5 CPU minutes each, and that corner was not completed. The bench takes about 4 CPU minutes a corner.

The pulse generator alone (benches/inj.sp) gives a width of 109.0 ps at tt, with CKS0 0.7 ps after the INJ centre, edges of 25 and 26 ps from 20 to 80%, and a top of 1.82 V.

## 5. Open items

- The window at the lock point is set by the swing and not by the gate (inj-gate-window.md).
- β is 0.106 at ss, where the revised core swings only 0.72 V, and its spread over the corners is 1.95×.
- At ff the dip at the lock point is 13.5% and c/A is −0.52, with the core at 1.09 V (inj-core-offset.md).
- The driver's inner nodes pass the rails by 0.1 V at ff (inj-driver-overshoot.md).
- c/A grows with the amplitude (inj-core-offset.md).
- The drains reach 0.60 to 0.62 V at the troughs, under the 0.7 V of the plan, because CT follows VDD − Vgs.
- The width misses ±10% at the temperature crossings.
- The detector offset terms (centre chain mismatch, sampler, divider replica) are not simulated, and no CKS delay trim is built.
- Mismatch between the diode and the switch is not run.
