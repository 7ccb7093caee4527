# Sampler: decision stuck against the input

## Cause

In a StrongARM whose inputs are full-swing copies of D, one input device is fully off once the D edge has passed. When the latch had begun to lean the other way, the side that must fall has no path to the tail, and the side that must rise is held by its own NMOS against the PMOS. The outputs then sat at about 1.26 V and 0.80 V for over a nanosecond. With the D edge placed within 1 fs of the flip, BB settled 1.64 ns after the CKS edge at tt and at both extreme corners.

## Fix

An NMOS bridge (XBR, W = 1.5 um) joins x1 and x2 while clk is high, so either half of the latch reaches the tail through whichever input device is on, and the decision always completes. The near-flip resolution fell to 0.49 ns. In the final design it is 0.60 ns at tt, 0.80 ns at ss and 0.44 ns at ff (samp.resolve_ns, D edge within 1 fs of the flip), with a regeneration time constant of 17 to 28 ps.

## Run

Bisection of the D edge time against CKS in benches/samp.sp, run in plain ngspice with the corner files that signoff uses, before and after the bridge, then `signoff sim /tmp/devcfg/dev_samp.toml samp --corner tt` (and ss, ff) on the final schematic.
