# Loop: operating point of the whole deck at ff

## 1. Cause

At ff (1.89 V, -40 C) the whole top level has no direct operating point.
Dynamic and true gmin stepping and source stepping fail, and only then does
the transient operating point (200 ns in 4 ns steps) converge. With the
DAC's 500 iterations a step this costs about 5 CPU minutes before every
run, so a tuning run of 4 ns at 50 steps a cycle took 380 s at ff against
26 s at tt. The loop bench makes seven such runs at ff (two band runs, up to
three code runs, the injection run and the loop run), so at ff it does not
finish within its time limit while other benches share the machine.

Two shortcuts failed. optran 1 0 0 (direct Newton, then the transient
operating point without the steppings) stops with a time step too small,
after 14 s before a transient and 116 s before an `op`. optran 0 0 0 converges but took 263 s on its own.

## 2. Fix

Not built yet. The operating point found by the first run at ff can be
written out and given to the later runs as .nodeset values, so that each of
them converges directly. Until then the loop bench's limit is 85 minutes,
so that CI ends in time, and the ff loop rows stay pending.

## 3. Run

Scratch decks cut from the loop bench's own tuning deck at ff (band 15,
code 32), schematic: optran 1 0 0 failed after 14 s (`tran`) and 116 s (`op`),
and optran 0 0 0 spent 263 s in the operating point of a `tran`. The loop bench's tuning
log at ff (band 8, code 32, 50 steps a cycle) took 379.7 s.
