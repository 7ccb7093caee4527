# Divider: offset between the clock biases

## 1. Cause

To cancel a constant part of the CKS mismatch, clkp was biased about 0.2 V above clkn, which moves the slave's crossing earlier by a fixed time. With unequal clock biases the /2 has two stable DC states, and the operating point at ff took 1.7 million iterations and 660 s of gmin stepping before the transient began. The shift also went as the inverse of the tank amplitude at the latch gates (about 0.5 V differential), and it came out as 18.6 ps at tt and 17.3 ps at ss against 11 ps intended. An offset on the replica's quiet clock side instead slowed the replica latch at ss by a further 5 ps, because it reduced the clock overdrive.

## 2. Fix

Both offsets were removed. The mismatch is centred by the size of the replica latch's load copies (XDQ1, XDQ2) alone.

## 3. Run

The stage timing deck at tt, ss and ff with `rusage` on the ff operating point, schematic.
