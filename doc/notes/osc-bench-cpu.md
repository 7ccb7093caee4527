# Oscillator bench: transient CPU with the DAC in the deck

## 1. Cause

The first bench was a plain deck with core, coil and DAC in one circuit. The DAC holds about
1,950 circuit equations against the core's 100, and a 13.5 ns transient took 10 s with it
against 0.5 s without it. The 170 transients of the sweep ran for more than 13 minutes at tt.

## 2. Fix

The bench became a command bench (benches/osc.sh) with one ngspice process. The DAC's output
is read for every band and code first (see osc-dac-op.md for how), and the core then runs
every transient and AC point with VFB held at those values. The core's own VFB filter sets the
impedance that the switches see, and two transients of core and DAC together (bands 0 and 15
at code 32) check the swap. Their difference prints as dac_check_pct, 0.001 to 0.004%, about
a tenth of a code. The bench takes 2 to 3 minutes a corner.

## 3. Run

A private deck of one 13.5 ns transient with and without the DAC, `rusage all`, schematic,
tt, then `signoff sim CONFIG osc --corner tt` on benches/osc.sh.

## 4. Stress figures

The stress figures added a save of every node that a MOS or well diode of the core touches and about 300 control lines per transient, which cost about 25 ms per transient in a private run. With them the bench took 9.2 to 9.5 CPU minutes a corner at tt and ss, while the machine carried a load average of 6 to 8 on 8 cores, against the 6 minutes asked. It was not timed on an idle machine. DAC windows of 10 and 30 ns instead of 20 and 60 ns saved no measurable time under the same load and moved the sampled VFB by up to 0.64 mV, so they were not kept.
