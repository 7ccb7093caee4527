# Divider: frequency limit at ss, -40 C

## 1. Cause

The divider's highest correct input frequency fell from 7.4 to 6.8 GHz at tt between the earlier testbench and the present one. Two changes lie between them and were not separated: the converter's slipclk inverter was enlarged to drive the seven synchroniser clock inputs, which loads the amplifier node, and VBN now comes from ilcm_bias instead of a fixed 50 uA. At ss with -40 C the frequency steps passed 4.8 GHz (1.0% period error) and failed 5.2 GHz, so the limit there lies between 4.8 and 5.2 GHz, against the 4.84 GHz needed (10% above 4.4 GHz). At ss, 105 C, the limit was 5.6 GHz and at ff above 7.6 GHz, the top of the sweep.

## 2. Fix

Not made within this run. Taking slipclk from a separate small inverter on ampb, or clocking the synchronisers from div2 through their own buffer, removes the load from the amplifier node, and a step nearer 4.84 GHz in the sweep would settle the figure.

## 3. Run

benches/div.sp through `signoff sim signoff/ilcm.toml div` at tt, ss and ff, and at ss with `--at temp=-40`, schematic.
