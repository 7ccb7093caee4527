# Oscillator bench: the top level's loads on the tank

## 1. Cause

The osc bench loaded each tank node with 20 fF for the divider, 20 fF for the
buffer and 4 fF of wire. In ilcm_top the divider's input is a 100 fF MIM into
two 12 um PMOS swap switches and the clock pairs of its CML /2, and it weighs
about 10 fF a side more than the bench allowed. The buffer's input is a
differential pair behind 128 fF, whose gate capacitance the tank sees mostly
in series across the pair, and it weighs about 6 fF a side less. Both sizes
follow from the frequency shifts in the table below. Together the
real inputs put the tank 0.3% lower at ff on band 15 and 0.4% lower at ss on
band 0 than the bench read, and their loss took the start margin at ss from
2.12 to 1.94 (band 13, code 32). The bias cell and the injection block (the
CKS0 replica on CT and the p-well) move the frequency by less than 0.02%.

The loop bench's 3.949 GHz at band 15, code 63 does not come from the loads.
At ff the whole top level has no direct operating point (loop-ff-op.md), and
the 200 ns transient fallback ends with VFB at 1.139 V instead of the code's
1.449 V and VFBI at 1.079 V, because the DAC has not settled. The fallback
also ends in mid-oscillation, with the knob's switch nodes (KXP to KYN), which
are biased through about 0.3 Mohm, up to 0.53 V away from their 0.44 V bias.
Those nodes take microseconds to return, so the 5 ns tuning runs read the
knob near its centre. A scratch copy of the loop's tuning deck reproduces the
loop's figure, and the same top level with VFB and the core's nodes at their
operating point reads 3.834 GHz.

The frequencies below were read over 9 to 12 ns at 200 steps a cycle in
scratch decks (schematic). The whole top level had the DAC replaced by a
source at the DAC's own output, as in benches/inject.sh. At ff it was started
from the transient fallback's state with the core's nodes set to their
operating point (`uic`), and at ss its operating point converged directly.

| Deck | ff, band 15, code 63 (GHz) | ss, band 0, code 0 (GHz) |
|---|---|---|
| Core, coil, 20 + 20 + 4 fF a side (former bench) | 3.8446 | 4.1651 |
| Former bench with the divider's input stage | 3.8170 | |
| Former bench with ilcm_buf | 3.8610 | |
| Core with divider input stage, ilcm_buf and wire (new bench) | 3.8318 | 4.1480 |
| New bench with ilcm_bias and ilcm_inj added | | 4.1470 |
| Whole top level, DAC replaced by a source | 3.8343 | 4.1471 |
| Whole top level with the DAC, transient fallback, over 3 to 5 ns | 3.9490 | |
| Loop bench tuning run, over 3 to 5 ns | 3.9489 | |

## 2. Fix

The osc bench now loads the tank with the lane buffer (ilcm_buf whole, 100 fF
lanes, REFIN and BYP low) and with a copy of the divider's input stage, which
benches/osc.sh takes from ilcm_div in the netlist at run time: the coupling
MIMs, the clock bias, the four swap switches held in the POL-low state, the
clock wires and the two latches of the CML /2, which toggle as they do in the
divider. The converter, the TSPC counter and the CKS replica are left out.
With them the deck has no direct operating point at ff, and the transient
fallback leaves the knob nodes off their bias, as in the loop bench. The loads
run from their own supply source, so that core_idd_ma stays the core's
current. ilcm_div and ilcm_buf are in the bench's cells.

The core was re-centred on the new loads with the changes in the following
table.

| Device | Former | New | Effect |
|---|---|---|---|
| XCTP, XCTN (fixed tank MIM) | 6.05 x 6.05 um, 77 fF | 5.85 x 5.85 um, 72 fF | range up about 0.2% |
| XMT (tail base) | 18 units, 0.90 mA | 21 units, 1.05 mA | start margin at ss 1.94 to 2.10 |

The larger tail also raises the amplitude, which lowers the top band at ss by
about 0.1%, so the MIM was cut for both changes together. The whole top level
then runs at the ends of the range given in the following table (scratch, 200
steps a cycle, 9 to 12 ns, schematic), started as in section 1.

| Setting | Whole top level (GHz) | New bench deck (GHz) | Aim (GHz) | Margin |
|---|---|---|---|---|
| ff, band 15, code 63 | 3.8519 | 3.8508 | at most 3.86 | 0.21% |
| ss, band 0, code 0 | 4.1517 | 4.1526 | at least 4.14 | 0.28% |

## 3. Run

`signoff sim signoff/ilcm.toml osc --corner tt|ss|ff` on benches/osc.sh,
schematic, gave the figures in the following table. The bench reads up to
0.13% low at its 50 steps a cycle.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| f_low_ghz (range_low) | at most 3.9 | 3.6017 | 3.3794 | 3.8462 |
| f_high_ghz (range_high) | at least 4.1 | 4.3894 | 4.1470 | 4.6444 |
| bank_step_pct | at most 1.5 | 1.2974 | 1.4351 | 1.2925 |
| band_overlap_pct | at least 25 | 170.0 | 121.9 | 198.2 |
| fine_span_pct | at least 1.0 | 1.3436 | 1.0412 | 1.5542 |
| code_step_pct (stretch) | at most 0.04 | 0.0703 | 0.0702 | 0.0779 |
| start_margin | at least 2 | 2.341 | 2.094 | 2.696 |
| max_oxide_v | at most 1.95 | 1.818 | 1.730 | 1.904 |
| max_junction_fwd_v | at most 0.3 | 0.203 | 0.143 | 0.269 |
| amp_min_v to amp_max_v | | 0.893 to 1.009 | 0.742 to 0.835 | 1.010 to 1.205 |
| core_idd_ma | | 1.102 | 1.098 | 1.099 |
| dac_check_pct | | 0.0044 | 0.0017 | 0.0044 |

Every row but the stretch row code_step is met, as before. Against the former
bench, range_low at ff went from 3.841 to 3.846 GHz and range_high at ss from
4.159 to 4.147 GHz, and the bench's deck now agrees with the whole top level
within 0.07%. With the larger tail the injection switch's drain junction at
ff reads 0.269 V against the former bench's 0.256 V. The loads make the bench
slower. It took 12 to 15 minutes a corner with the three corners running
together on a shared machine, against about 5 minutes for the former bench
at ff.

The scratch decks of section 1 were cut from the loop bench's tuning deck and
from the osc bench's core deck, and their start margins at ss were taken as
the bench takes them (op, gm of XMP, AC admittance).
