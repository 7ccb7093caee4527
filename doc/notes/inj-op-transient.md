# inject bench: operating point at ff takes minutes

## 1. Cause

At ff, −40 °C the operating point of the top level without the DAC fails plain Newton, gmin stepping and source stepping, and ngspice falls back to its transient operating point, 10 µs in 100 ns steps by default. That took about 5 CPU minutes for each 10 ns tuning run, so the bench could not meet its 4 minutes a corner. With the buffer alone, or the divider and samplers alone, the core's operating point converged in seconds. Only the whole load together fails. Spice3 gmin stepping with 40 steps made ff fast but sent tt into the same slow fallback, and skipping gmin and source stepping left the transient operating point running for more than 10 minutes.

## 2. Fix

Every deck of the bench sets `optran 1 1 1 5n 200n 0`, a 200 ns transient operating point in 5 ns steps, which settles the bias decoupling (about 16 ns) and took 21 s at ff, failed steps included. The cause in the divider and buffer's operating point is not found.

## 3. Run

Scratch copies of the bench's ff tuning deck, 2 ns each, plain ngspice with signoff's .spiceinit, with blocks removed one at a time and with each option. Schematic.
