# Oscillator core: bank step above 1.5% with a flat amplitude

## 1. Cause

With the band-following tail and the coupled coil in place, the osc bench read bank_step 1.57% at tt and 1.71% at ss, against the specification's 1.5%, with the largest steps at the top bands. The bank caps had been fitted when the top band ran at 1.45 V differential peak and band 15 at 1.07 V, and the steps grew most where the amplitude fell most. Why the amplitude moves the step was not traced further. A private run at band 7 showed that the tail current itself moves the frequency by only -0.023% a band. The knob's reach grew at the same time (f_high 4.496 GHz, f_low 3.610 GHz at tt), and fine_span fell to 0.905% at ss.

## 2. Fix

Every bank MIM was first scaled to 0.85 of its capacitance and the fixed tank MIM went from 58 to 90 fF a side to centre the range. A further 3% on bit 3 left the step into band 8 largest at tt (1.32% against 0.97 to 1.02% on either side), so bit 3 went back to the plain scale. With the bank at 0.85 the bench read bank_step 1.32% at tt and 1.36% at ss, and range 3.624 to 4.365 GHz at tt and 3.414 to 4.153 GHz at ss. The wider knob switch of osc-fine-span.md then lowered the top to 4.325 GHz at tt, so the bank went to 0.89 of its former capacitance (17.3, 34.7, 69.5 and 136 fF a side) to widen the range toward the bottom, and the fixed MIM to 78 fF to lift the top by about 1%. The bench then read bank_step 1.33% at tt, 1.43% at ss and 1.29% at ff, and a range of 3.598 to 4.373 GHz at tt, 3.390 to 4.164 GHz at ss and 3.825 to 4.586 GHz at ff. The top at ss and the bottom at ff keep 1.6% and 1.9% against the 4.1 and 3.9 GHz limits, which the layout's wiring and a lower CT will both reduce (osc-amplitude.md).

## 3. Run

`signoff sim signoff/ilcm.toml osc --corner tt` on benches/osc.sh and the same script at ss from a private run folder, before and after each change, and at ff on a copy of the netlist without the injection switch's p-well diode (osc-ff-op.md), schematic.
