# Bias: VBP sink in triode at fast, hot, low supply

## Cause

XMNP sinks the current of the pfet unit diode and shares ngate with XMN1, so its Vdsat is the cell's overdrive. At ff, 105 C and 1.71 V the unit pfet needs Vsg = 1.45 V, VBP falls to 0.26 V, and XMNP (Vdsat 0.29 V with XMN1 at W = 8) went into triode. The pfet unit then took 71.4 uA against 76.8 uA for the nfet unit, 7% low.

## Fix

XMN1 was widened to W = 16 and XMN2 to W = 64 (K stays 4), which lowers the overdrive. XMNP became W = 33.1, trimmed so that both units match at tt. At the same crossing XMNP now has Vdsat = 0.21 V at Vds = 0.26 V, and the units take 72.8 and 71.3 uA (ratio 0.98). On the tt, ss and ff corners the units agree within 0.5%.

## Run

`signoff sim` of benches/bias.sp and of the operating-point probe at a private corner: process ff, 1.71 V, 105 C, res and cap low.
