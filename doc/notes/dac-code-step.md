# DAC: largest code step above 0.04% with the BAND-scaled string

## 1. Cause

The knob's gain in %/V differs between bands by 5 to 10% in the middle of the range and by up to 25% near 0.6 V, and band 15 saturates above about 1.4 V where band 0 does not. A BAND-scaled span follows the first difference but not the second. The larger limit is the centre: REP moves by -47 mV at ss and +44 mV at ff, more than the knob curves ask, so at ss band 15 has 1.06% above code 32 and 1.28% below. The grading has to keep the short side at 1.04%, and the steps on the long side grow with it.

## 2. Fix

Attempts, each read through the core's knob sweeps (28 VFB points from 0.56 to 1.64 V, bands 0, 8, 15, tt, ss, ff) and a minimax grading at 1.04% reach:

| Span law (ss, ff against tt) | BAND slope | Predicted largest step (%) |
|---|---|---|
| flat, VBN/R (1.00, 1.00) | 0 | 0.0445 |
| best of the search (1.04, 0.92) | 6% | 0.0394 |
| built, sink and foot mix (1.038, 0.973) | 6% | 0.0433 |
| built, sink and foot mix (1.038, 0.973) | 12% | 0.0416 |

The built string uses the last row: the sink half from the LVT follower, the foot half from T32 over 32 kohm, and about 11% more span at band 15 than at band 0. A wider ff narrowing (0.92) needs a span law that no loop-free source in the block gives, and the VBN/R loop that came closest has no direct operating point at ff (dac-direct-op.md). The remaining fix is a reference with a smaller corner shift than REP's.

## 3. Run

Schematic. `signoff sim signoff/ilcm.toml osc --corner tt|ss|ff` with the new ilcm_dac: code_step 0.0425% at tt, 0.0427% at ss and 0.0480% at ff, fine_span 1.130, 1.044 and 1.156%, band_overlap 79.4, 55.3 and 99.4%. At ff the reach is 1.17 to 1.34% each side, as the grading predicted, but the steps alternate by about 0.002% between odd and even codes and the first step on band 15 reads 0.048%, which the grading (0.0416%) does not model. That first step is partly the bench's: the osc bench samples code 0 of band 15 60 ns after a full-scale code change and a band change, and the code-32 loop (1 pF on its OTA output, a time constant near 25 ns) has not settled, so VFB reads 4 to 9 mV below its DC value (0.7938 against 0.7998 V at tt, 0.7239 against 0.7331 V at ss, 0.8516 against 0.8558 V at ff). Without it the largest step stays 0.0425% at tt and would be 0.045% at ff. The odd-even pattern was not traced further. At the crossings (`--corner ss --at temp=-40`, `--corner ff --at temp=105 --at vdd=1.71`) code_step reads 0.0524% and 0.0444%, fine_span 1.278% and 1.116%. The previous string read 0.0385, 0.0397 and 0.0423% at tt, ss and ff. The knob sweeps are private transients of the core with VFB from a DC source.
