# Divider: toggling load copy

## 1. Cause

The replica copied the load of the /8 flip-flop on div4 with a toggling flip-flop. In the replica that copy changes direction every reference period, and its Miller charge on the replica's div4 made the CKS delay alternate between 505.8 and 507.1 ps. In the divider the /8 stage always falls at the div4 edge that makes D16I rise, so D16I does not alternate, and the alternation was a 1.3 ps error at fref/2.

## 2. Fix

The copies of the /8 flip-flop and of the D16Q flip-flop hold their state (D tied high). The CKS delay is then 505.7 ps in every period.

## 3. Run

A scratch deck that measured the CKS delay over four successive reference periods at tt, schematic.
