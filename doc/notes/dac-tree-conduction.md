# DAC: transmission gates too weak at the knob's voltage

## Cause

The knob moves the frequency for VFB between about 0.8 and 1.45 V. A gate at that level with a 1.71 V supply has an nfet that is off (Vgs below a body-raised threshold) and a pfet with little overdrive: a W = 1 um pfet measured 12 to 17 kohm at 1.1 V at tt, ss and ff, and an LVT nfet 50 to 360 kohm. Six gates in series made about 20 kohm of the output resistance, and keeping the tree at VFB would have needed pfets near 30 um wide in each of 126 gates.

## Fix

The string and tree were moved down by one LVT pfet Vsg to 0.25 to 1.0 V, where LVT nfets conduct well and LVT pfets help at the top. An LVT PMOS source follower in its own n-well restores the level at VFB, and one unit of it, at the same current density, sits in the pin loop so that the shift cancels. The tree then drives only the follower's gate and uses minimum devices.

## Run

A probe deck of one pfet, nfet and LVT nfet passing 10 mV at 0.8 to 1.4 V, at tt, ss and ff (`signoff sim`, schematic), then benches/dac.sp.
