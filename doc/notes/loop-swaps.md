# Loop: block swaps from the bring-up models to transistors

The loop was first closed at tt with every block replaced by its bring-up
model in `benches/behav/` (`LOOP_BEHAV="bias inj osc div samp dac buf"`),
which locked with the 30 ps phase error corrected. The blocks were then
swapped for their transistor netlists one at a time. Each run below is
`signoff sim` of the loop bench at tt on the schematic, with the remaining
blocks as bring-up models.

## 1. ilcm_bias and ilcm_buf

Both swaps kept lock. The buffer's input pair adds about 15 fF per tank
node, which moved the chosen band from 1 to 0 in the bring-up core.

## 2. ilcm_osc with the bring-up pulse

### Cause

Lock was lost (frequency error 100 ppm, phase spread 3.2 ps). The bring-up
pulse of 80 ps with 25 ps edges gave the transistor switch a correction of
only about 0.15 a cycle, so after 12 settling cycles the tank was still
pulling in, and the 30 ps step started from a moving phase. The amplitude
also settled slowly (1.13 to 1.105 V over 180 ns), which moved the lock
point by about 0.4 ps a cycle.

### Fix

The transistor pulse generator (about 120 ps at VDD/2) replaces the
bring-up pulse. The core's own injection runs give beta 0.36 at tt.

## 3. ilcm_samp

### Cause

The transient stopped with a time step too small at an internal node of the
StrongARM latch. In lock the D16I edge sits at the sampler's decision point,
so the latch resolves from metastability every reference cycle.

### Fix

The sampler was revised in its own bench before the full loop (see the
sampler notes). The full transistor loop is the check.

## 4. ilcm_div

### Cause

The tank slipped 2 to 15 ps a cycle. The tuning runs read the free-running
frequency from 2.5 to 5 ns after the kick, before the amplitude and the
divider's load had settled, so the chosen code was off by more than the
injection could hold.

### Fix

The tuning runs now read from 6 to 12 ns, and the code comes from the band's
own measured slope.

## 5. ilcm_inj, first cut

### Cause

A pulse of 142 ps at VDD/2, above CT plus a threshold for about 110 ps, made
a conduction window near half an output period. The core was pulled about
0.25% fast and never locked. This is the case of design-review finding DR2,
seen in simulation.

### Fix

The pulse generator was resized to 120 to 122 ps at VDD/2 with edges of 20
to 40 ps at every corner.

## 6. Whole transistor deck, time step

### Cause

The first run with every block on transistors stopped at 70.9 ns with a time
step too small, at the p-well to deep n-well junction of the injection switch
(the kit's pw2dn diode model) in `ilcm_osc`. Gear integration stopped at
11 ns and a 10 Gohm shunt on every node at 68 ns, at the same junction.

### Fix

The loop deck runs trap integration with a tighter relative tolerance and
charge tolerance (`reltol=5e-4 chgtol=1e-16`), which passed the whole run.
The junction stays in the netlist.

## 7. Whole transistor deck, frequency under injection

### Cause

With the code picked from the free-running tuning (injection off), the core
slipped, fast, by 40 ps a cycle at first and still 1.5 ps a cycle after 44
cycles, while the tracking filter stepped the code up by one every 16
reference cycles. The injection pulse moves the core even where its kick
has no phase dependence: each pulse removes about a quarter of the
amplitude, and the core's frequency depends on its amplitude. The core's own
injection runs show the same thing as a lock range of +0.10% and -0.32%
around the free-running frequency at tt.

### Fix

The loop bench measures that pull in one more tuning run, with the
injection on and the reference 1.93% off so that the phase-dependent kick
averages out over 12 cycles, and moves the starting code by the pull. The
model bench will give the resting codes from the measured injection
transfer.

## 8. Corners

### Cause

At tt the whole transistor deck locks (`signoff sim signoff/ilcm.toml loop
--corner tt`: 42 ppm, phase within 2.64 ps over the last 16 cycles). At ss
it slips, 2054 ppm off over the last 16 cycles, with the pull measured at
0.12%; the core's own injection runs give beta of only 0.07 at ss. At ff
the operating point of the whole deck, with ilcm_dac, does not converge by
gmin or source stepping, and the transient operating point had not ended
after 27 minutes.

### Fix

None yet. Both stand in `signoff/pending` under lock_corners. The ss case
needs a stronger injection at the slow corner. INJ spends about 81 ps above
1.5 V at tt, and about 56 ps at ss in an earlier netlist of the pulse
generator. The ff case needs a nodeset or a DAC whose operating point
converges.
