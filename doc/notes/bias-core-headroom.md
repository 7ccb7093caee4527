# Bias: core nfet left with 60 mV above saturation

## Cause

With the core pfets at W = 8, L = 2 and 25 uA, their Vsg was 1.46 V at tt, so pgate sat at 0.34 V. XMN2, whose source is lifted by the resistor, was left with Vds = 0.215 V against Vdsat = 0.154 V at tt and less at ss (1.71 V). The pfet threshold of about 1.04 V leaves little room at this current density.

## Fix

XMP1 and XMP2 were widened to W = 24 (Vsg 1.27 V at tt) and the VBN feed XMPO to W = 48 to keep its ratio. XMN2 now has Vds = 0.46 V against Vdsat = 0.09 V at tt, and at least 0.27 V of margin at every corner and crossing that was run.

## Run

`signoff sim ... --schematic` of an operating-point probe deck printing id, vgs, vds, vth and vdsat of each device, at tt, ss, ff and the crossings listed in bias-crossing-spread.md.
