# Divider: CKS against D16I over the corners

## 1. Cause

CKS is CKS0 through a copy of the divider path, and the loop rests where the CKS edge meets the D16I edge. With the divider driven by a 1.0 V sine through 100 ohm, CKS0 by a 60 ps edge through 50 ohm, the bias from ilcm_bias and the sampler loads of the top level, the D16I edge minus the CKS edge (div.cks_offset_ps) is -3.33 ps at tt, -10.27 ps at ss, +1.75 ps at ff, -6.90 ps at ss with -40 C and -3.27 ps at ff with 105 C and 1.71 V, against an aim of about 1 ps around the tt value. The bench prints the difference stage by stage in the following table. The converter carries most of it. At ss with -40 C the swap switches and the latch add 12 ps the other way, the difference between a sine and an edge through a weak switch (div-cold-switch).

| Stage | tt (ps) | ss (ps) | ff (ps) | ss, -40 C (ps) | ff, 105 C, 1.71 V (ps) |
|---|---|---|---|---|---|
| Tank or CKS0 to the latch clocks | 1.30 | 1.21 | 1.60 | 8.07 | 0.87 |
| Latch | 1.59 | -0.01 | 3.01 | 4.08 | 0.32 |
| CML to CMOS converter | -7.76 | -12.04 | -4.19 | -21.22 | -5.67 |
| First flip-flop | 1.07 | -0.73 | 0.94 | 0.98 | 0.84 |
| Retiming flip-flop | 0.47 | 1.30 | 0.39 | 1.19 | 0.37 |
| div.cks_offset_ps | -3.33 | -10.27 | 1.75 | -6.90 | -3.27 |

The converter takes 250 to 270 ps at tt, longer than half a /2 period, so in the divider its output never settles between edges and each edge starts from a level set by the previous one. The copy switches once per reference period from a settled level. How far the two differ follows the converter's current and the load's speed, which is why it moves with the corner.

## 2. Fix

Not built yet. A converter that settles within each /2 half period was
tried and is described below, but it is not in the netlist, because with
it the divider bench at ff finds no operating point.

The copy switches once a reference period from nodes that have sat at
their rails for about 2 ns, while the divider's stages switch every
250 ps. Three converter nodes carried most of the gap: the push-pull
output, which also drove the SCK inverter's gates, the two PMOS mirror
diodes, which turned fully off with the input pair and drifted towards VDD
for as long as they were off, and OUT, which rose through the two series
PMOS of the HOLD gate. The slave latch has the same fault to a smaller
degree.

The trial gave each mirror diode a 12.5 uA keep-alive sink, took SCK from
OUT, made OUT a plain inverter (HOLD is tied low in both paths) and
trimmed the copy's latch load from 3.4 to 2.8 um. The following table
gives its figures from the divider bench, with the whole top level's rest
point (the tank phase at which D16I meets CKS) from scratch copies of the
loop deck, 36 ns with injection on at a fixed band and code.

| Figure | tt before | tt trial | ss before | ss trial |
|---|---|---|---|---|
| div.cks_offset_ps | -3.33 | 4.48 | -10.27 | 1.39 |
| div.fmax_ghz | 6.8 | 7.6 | 5.6 | 6.4 |
| Divider and copy, mW | 2.09 | 2.29 | | |
| Top-level rest point, ps | 10.5 | 2.4 | 23.1 | 11.2 |
| Injection lock point, ps | 4.0 | 4.0 | -1.0 | -1.0 |

At ss the gap at the top level halves but stays near 12 ps. The rest lies
outside the divider: CKS0 in ilcm_inj moves 4.7 ps later against the pulse
centre from tt to ss, and the lock point moves 5 ps earlier with the
injection's c term. At ff the divider bench's transient fallback did not
finish within its 30 minutes with the trial converter, and a 4 ns fallback
left the 29 ns replica coupling unsettled (15.1 ps). The trial also raises
the divider's power above the 2.0 mW of architecture section 3.6. A
defined start for the /2 and the converter at ff, and a trim of the CKS
delay for what lies outside the divider, are the next steps.

## 3. Run

benches/div.sp through `signoff sim signoff/ilcm.toml div` at tt, ss and ff, at ss with `--at temp=-40`, and at ff with `--at temp=105 --at vdd=1.71`, schematic.

The trial converter: `signoff sim signoff/ilcm.toml div --corner tt` and
`--corner ss` (ff gave no figure), attempts in a 16 ns scratch copy of
benches/div.sp, and the top level in scratch copies of the loop deck at tt
and ss with a plain reference source and no tracking filter, schematic.
