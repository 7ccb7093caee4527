# Divider: CML to CMOS converter swing

## 1. Cause

The first converter was an NMOS pair with a single PMOS mirror. With the CML output near 1.6 V the pair's tail sat near 0.9 V, so the amplifier output could not fall below about 0.6 V. The following inverter then reached only 1.1 V, and the TSPC chain missed edges (the /16 output ran at /64). A push-pull version with 2 um standard PMOS diodes put the diode nodes at 0.8 V, only 0.1 V above the tail, so the input pair sat in triode and the output barely moved.

## 2. Fix

The converter is a push-pull OTA with an LVT input pair and LVT PMOS mirrors (L = 0.35 um), which hold the diode nodes near 1.0 V and leave about 0.3 V across the input pair. Its output swings from 0.1 to 1.5 V at 2 GHz, and one inverter and the clock gate restore full swing.

## 3. Run

benches/div.sp at tt and a scratch deck that wrote the converter's internal nodes, schematic.
