# ilcm_inj: delay nodes not reset at the slow corner

## Cause

The starved nodes were pulled back up by a 0.5 um PMOS while 20 um sources hung on them. At ss (105 C, 1.71 V) the second node reached only 0.7 V when the next REF edge arrived, so the chain started from a wrong state and a spurious crossing appeared 60 ps after the edge.

## Fix

The pull-ups are 1 um and the sources were reduced to 3 to 12 um. Every node is back at VDD more than 1 ns before the next edge at ss.

## Run

Plain ngspice on the ss header, inj bench, waveforms of the delay nodes over one reference period. Schematic.
