# Divider: clearing the replica flip-flops

## 1. Cause

The replica flip-flops first had an NMOS on QB driven by the inverse of CKS0. While CKS0 was low it fought the output PMOS, which stays on until the stage's own clock falls, and held each output near 1.45 V for up to 500 ps, costing about 80 uA. Clearing only the precharged node y removed the fight, but then each stage could clear only while its clock was still high, and the second stage lost that race, so CKS stopped toggling.

## 2. Fix

The flip-flop with clear (ilcm_div_tspcr) precharges y through a PMOS on CKS0 and pulls QB low through an NMOS on its inverse, together. The output PMOS is already off when the NMOS acts, so nothing fights, and no stage depends on its clock. The divider's own copies of the same cell tie both devices off, so every replicated node carries the same junctions.

## 3. Run

A scratch deck that measured the current of every PMOS on VDD and wrote the replica waveforms at tt, then the stage timing deck at tt, ss and ff, schematic.
