# Divider: supply current

## 1. Cause

The first complete divider drew 1.57 mA at tt against its 1.1 mA budget. The two SLIP flip-flops alone drew 80 uA, because they are clocked at 2 GHz and one of them discharges its precharged node every cycle while SLIP is low. The replica's first clear scheme added a fight current (see div-replica-clear), and the converters' inverters drew crowbar current from a slow amplifier output.

## 2. Fix

The SLIP flip-flops and the ripple stages after div4 use the minimum-size flip-flop, the CML tails went from 200 to 150 uA, the converter tails from 150 to 100 uA with mirror gain 1.5, the clock bias divider to 6 uA, and the replica's clear no longer fights. The divider drew 1083 uA at tt, 1057 uA at ss and 1102 uA at ff. The seven synchroniser flip-flops on slipclk, their copies on the replica and the larger slipclk inverter added later bring it to 1163 uA at tt and 1135 uA at ss, over the 1.1 mA budget.

## 3. Run

A scratch deck that averaged the current of every PMOS on VDD over one reference period at tt, then benches/div.sp at tt, ss and ff, and again at tt and ss with the synchronisers, schematic.
