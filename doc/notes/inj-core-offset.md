# ilcm_osc: phase-independent kick grows with the amplitude

## 1. Cause

The injection transfer's constant term c follows the amplitude dip. When the pulse lands near a peak of the tank, one drain is at its trough and the switch conducts hard, so up to 15 to 25% of the amplitude goes in one pulse. The core's frequency depends on its amplitude, and during the 1 ns recovery the phase moves by an amount that does not depend on where the pulse landed. On the first-cut core at 1.06 V (tt) c/A was 0.78 with an 86 ps gate and 0.91 with the 110 ps gate, and at ss |c| passed A. On the revised core with the 110 ps gate c/A was −0.32 at tt (0.85 V), 0.19 at ss (0.72 V) and −0.52 at ff, where the amplitude is 1.09 V and the dip at the lock point 13.5%.

## 2. Fix

None in the injection path yet. The term shrinks with less conduction at the troughs, which again needs more overdrive at the crossing and less from the swing (inj-gate-window.md), and with a core whose frequency moves less with its amplitude. The amplitude must stay near 1.0 V at every corner and band for the sizes here, since β, the dip and c all grow with it.

## 3. Run

`signoff sim signoff/ilcm.toml inject` at tt on the first-cut core, and at tt, ss and ff with the revised core and coupled coil merged into a copy of the project. Schematic.
