# Buffer stage 1 tail in triode at ss

## Cause

The tank pair was first fed straight from the tank, so its gates sat at the centre tap of about 1.2 V. With an LVT pair of W=6 and a W=16 steering switch, the stage 1 tail node fell to 0.20 V on average at ss (0.26 V at tt), below what the L=1 mirror needs. The stage 1 tail gave 1.13 mA at ss and 1.35 mA at tt against its 1.5 mA, and the current would follow the core's centre tap across corners.

## Fix

The tank pair is AC coupled through 128 fF MIM capacitors and biased at 0.75 VDD from a res_high_po divider, the pair was widened to W=8 and the switch to W=32. The tail node now sits at 0.31 V at ss and the tail gives 1.37 mA at ss, 1.46 mA at tt. Each tank node sees 15.2 fF at tt (AC analysis of the input).

## Run

`signoff sim /tmp/devcfg/dev_buf.toml dbg --corner ss --samples 0 --schematic`, a copy of the buffer testbench, fed from an ideal 50 uA unit reference, that also measures the tail currents and node voltages (schematic).
