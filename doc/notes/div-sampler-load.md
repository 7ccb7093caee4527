# Divider: unequal loads on D16I and CKS

## 1. Cause

At the top level CKS clocked both samplers and carried 4 fF of wire, while D16I fed one sampler's D pin and 2 fF. Both leave the divider through the same output stage, so CKS was the slower edge by about 5 to 15 ps by hand, an offset that moves with the corner. The divider testbench loaded both with a bare 10 fF.

## 2. Fix

A dummy sampler (Xsampd) has its clock pin on D16I and its D pin on VSS. The sampler's D and clock pins use the same first inverter, so D16I and CKS now each drive two input stages of the same size, and both carry 4 fF of wire. The divider testbenches load the divider with the three samplers and the wire of the top level.

## 3. Run

benches/div.sp at tt, ss and ff with the loads of circuits/ilcm_top.spice, schematic.
