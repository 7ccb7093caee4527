# Loop: co-simulation library lost in a path with capitals

## 1. Cause

ngspice lowercases the text of a deck, strings included. The loop bench
named the bench logic's compiled library by its absolute path in the
d_cosim model's sim_args, so from a checkout whose path holds a capital the
library was not found. The log then says "Unable to open input file" and
"mismatched XSPICE/co-simulator input counts: 5/0", and the transient runs
for about 45 CPU minutes with no reference before the bench fails on its
missing events.

## 2. Fix

The library is named from the run folder (`sim_args=["loop_stim"]`), and
ngspice is started there. While the transient runs, the bench reads the
log every 10 s and stops ngspice and itself as soon as either message
appears.

## 3. Run

`signoff sim signoff/ilcm.toml loop --corner tt` from a clone at
/tmp/CapsCheck/Potter-ILCM (schematic): the bench logic loaded and wrote
its events from the first reference edge. A copy of that run's deck with
the library named as /tmp/G8Missing/loop_stim, run by plain ngspice,
printed "/tmp/g8missing/loop_stim: Unable to open input file." on the
second line of its log and both count warnings before the operating
point, so the bench's check matches what ngspice prints.
