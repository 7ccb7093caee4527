# Loop: CKS far from the D16I edge at the lock point

## 1. Cause

With the rebuilt injection path the loop bench starts the reference on the
free-running tank at the transfer's lock point and chooses the divider's
lock state on the second cycle. At tt the residual after that choice was
D16I 34 ps before CKS (offset 1341 ps, 11 half periods), and at ss the
sampler also never changed its decision. A detector that rests where D16I
meets CKS then asks the core to sit about 30 ps from the transfer's zero,
far beyond what the lock range (0.066% at tt, 0.044% at ss) can hold. BBI
stays one-sided, the tracking filter steps the code towards a slower core
while the core is already slow, and at tt the core slips after 29 cycles.
The block benches predicted a few picoseconds (CKS0 within 0.7 ps of the
pulse centre on the inj bench, CKS 3.3 ps from D16I on the div bench at
tt), so a term of about 30 ps between the blocks' benches and the top level
is not accounted for yet.

## 2. Fix

Not made. The offset must be found term by term at the top level (pulse
centre against CKS0, CKS0 against CKS through the replica, the tank's
crossing against D16I through the divider), and the CKS path trimmed or
calibrated so that toff stays within 1.5 ps.

## 3. Run

`signoff sim signoff/ilcm.toml loop --corner tt` and `--corner ss` on the
schematic, with the phase table of `ilcm_measure loop`: tt band 6 code 34,
tank phase 8 to 23 ps over the settle, slip from cycle 29, spur -32.4 dBc,
dj 9.7 ps, locked = 0; ss band 0 code 28, spur -40.3 dBc, dj 1.86 ps, last
change 0.52 ps a cycle, locked = 0.
