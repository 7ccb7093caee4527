# Loop: CKS far from the D16I edge at the lock point

## 1. Cause

The loop bench chose the divider's lock state on the second reference
cycle and then found D16I about 30 ps before CKS, with BBI one-sided. The
term was in the bench, not in the detector. The CKS replica takes CKS0
through an 80 fF coupling with 300 kohm to the clock bias (29 ns), and the
operating point charges that coupling as if CKS0 never switched. Over the
first 100 ns the replica's input then settles to its running level, and
CKS moves 38 ps later (492 ps to 530 ps from CKS0 to CKS at tt). The lock
state was chosen while CKS was still 27 ps early, and the detector's rest
point then walked out of the lock range during the run. In the chip the
coupling settles during band search, long before ALIGN.

Measured term by term at the top level with the coupling settled (tt,
band 6, code 34, the whole deck with the DAC), the detector is close to the
transfer's lock point:

| Path | Delay (ps) |
|---|---|
| INJ pulse centre to CKS0 | 5 |
| CKS0 to CKS (replica of the divider path) | 530 |
| Tank crossing to D16I | 528 |
| D16I against CKS, as a tank phase | tank phase less 5 to 7 |

So BBI changes where the tank crosses 5 to 7.5 ps after the pulse centre,
against the transfer's lock point of 6.6 ps (injection bench): toff is
about 1 ps at tt. Inside the divider the converter takes about 260 ps in
both paths, half the total, so its spread over corners dominates the
tracking (`doc/notes/div-cks-tracking.md`).

## 2. Fix

The loop bench holds CKS0 at its running mean (VDD times the CKS0 duty of
the injection bench, 0.50 at tt) until the first reference edge is due, so
that CKS0's first fall leaves the coupling at its running level. The
replica's delay is then 532 ps from the first cycle. A first version held
the replica's input itself at its running level; that drew on the clock
bias through the 300 kohm and moved the tank by 0.27%, so it was dropped.

The replica's input swings from 0.76 to 1.95 V once settled at tt, and to
2.26 V in the first nanoseconds after power-up, so the swap copy's gate
oxide sits at the 1.95 V limit and its drain junction is forward-biased by
up to 0.46 V during start-up. This is not mended yet.

## 3. Run

Scratch decks of the top level at tt, schematic, 1.25 ps steps, reference
at 16 times the tuned frequency: without the DAC and without the hold
(100 ns, the replica settling), and with the DAC and the hold (60 ns).
Then `signoff sim signoff/ilcm.toml loop --corner tt` with the hold: BBI
leaves 1 when the tank phase passes 7 ps and D16I against CKS reads the
tank phase less 7 ps on every cycle (attempt 3 of `doc/notes/loop-lock-attempts.md`).
