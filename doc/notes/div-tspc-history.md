# Divider: TSPC node history

## 1. Cause

With the clocked NMOS at the bottom of the precharged stage, node n2 charged from y through the data NMOS while the clock was low, to a level that depended on how long the clock had been low. The divider's flip-flops run at 1 to 2 GHz and the replica's at 250 MHz, so the same stage evaluated from different n2 levels. A flip-flop driven by a 2 GHz clock and the same flip-flop driven once after 4 ns differed by 1.0 ps at tt, 2.3 ps at ss and 0.5 ps at ff, and the divider and its replica drifted apart by 2 to 4 ps at ss.

## 2. Fix

The clocked NMOS (N3) sits above the data NMOS (N2) in every flip-flop. n2 is then pulled to 0 V whenever x is high, whatever the clock rate. The isolated test dropped to -0.7, 0.0 and -0.4 ps, the flip-flops became about 10% faster, and the CKS mismatch spread over tt, ss and ff fell from 7 ps to 3 ps.

## 3. Run

A scratch deck with two flip-flops loaded alike, one clocked at 2.05 GHz and one clocked once every 4 ns, at tt, ss and ff, then the stage timing deck, schematic.
