# DAC: no direct operating point

## 1. Cause

Every operating point of a deck holding ilcm_dac fell back to gmin stepping or to ngspice's transient operating point, and at ff some points failed both. With `optran 1 0 0 0 0 0` (Newton from the initial guess only) the failures were traced one at a time on the schematic, with the deck's last node voltages read after each failure:

- A minimum-length nfet held at zero Vds does not pass Newton's convergence test at ff, -40 C. A lone code-complement inverter with its input high fails there, its output swinging between -1.08 and 0.39 V from one iteration to the next. The same held for the BAND switches in series with the sink cells and for the benches' own logic drivers.
- The native follower (nfet_03v3_nvt) first used at the string's top converged in voltage at ff, -40 C but was still flagged as not converged, every point.
- The flipped follower first tried at VFB left VFB bounded only by a current source when both of its transistors were off, and Newton ran VFB to 48 and 124 V at tt.
- The OTA loop that held VBN across a resistor diverged at ff, -40 C (its output at 3.5 V and its resistor node at zero). A loop-free replacement was found instead.
- The top-end loop's OTA, with its pair at L = 2, diverged at ss, -40 C on code 32.
- Newton needs more than the default 100 iterations at the cold corners even when the circuit has no such trap.

## 2. Fix

The string's top end is driven by an LVT source follower inside the code-32 loop, and its foot is a 32 kohm res_high_po to VSS in parallel with the BAND-scaled sink, so both ends of the string always have a resistive or low-impedance path. The span current comes from one LVT follower with a resistor (no loop). The output is the five-unit source follower. The complement inverters and the BAND switches use 0.5 um nfets, and the OTA pair is W = 4, L = 1. Decks holding the DAC need `.option itl1=500`.

## 3. Run

Schematic. Private op decks with ilcm_bias and the core's VFB load, `optran 1 0 0 0 0 0` and itl1 = 500, codes 0, 32, 63 on bands 0, 8, 15: all 63 points converge directly at tt, ss, ff, ss at -40 C, ff at 105 C and 1.71 V, ss with res and cap low, and ff with res and cap high. At the default itl1 of 100, 7 of those 63 points fail (ss at -40 C, ff at 105 C, ff with res and cap high). Then `signoff sim signoff/ilcm.toml dac --corner tt|ss|ff`, and `--corner ss --at temp=-40` and `--corner ff --at temp=105 --at vdd=1.71`: dac.op_direct = 1 at each. The bench run with the previous ilcm_dac prints op_direct = 0 and exits 1.
