# Oscillator bench: DAC operating point at ff

## 1. Cause

With the DAC in the deck, every operating point of core, coil and DAC needed gmin stepping,
and at ff on band 15 most of them (56 of 64 codes) failed gmin and source stepping and fell
back to the transient operating point, a few seconds each. A continuation DC sweep of the
codes did not help, since each point failed from its neighbour too. The core alone converges
directly in 2 ms. The ff run of the bench passed 10 minutes before it reached a transient.

## 2. Fix

The DAC's output is read from one transient of the DAC alone, with every band and code bit
driven from one PWL source through B sources: 20 ns a code and 60 ns after a band change,
sampled 1 ns before each change. The whole sweep of 170 points takes well under a minute.
The two check transients of core and DAC together still meet the operating point once each.
The bench now runs in 115 to 165 s a corner.

## 3. Run

Private DC sweeps of 64 codes on bands 0 and 15 at ff, with and without the core, and with
`.option noopiter`, `gmin`, `rshunt` and `itl1`, schematic. Then
`signoff sim CONFIG osc --corner ff` on benches/osc.sh. The DAC's convergence itself belongs
to ilcm_dac.
