# ilcm_inj: pulse shrunk in the driver at the slow corner

## Cause

The pulse was formed by a NAND and carried through three inverters to the switch gate. At ss each stage took about 50 ps with 80 to 100 ps edges, so a 110 ps pulse no longer reached the rails inside the chain and came out narrow or as a runt (INJ width 54 to 80 ps at ss against 115 ps at tt, peak 1.46 V).

## Fix

INJ is now a NOR of two steps, early_n falling and late rising, each buffered on its own. The pulse exists only on INJ, and no stage ahead of it carries a pulse that can shrink.

## Run

Plain ngspice on the ss header, inj bench, waveforms of the NAND output, driver nodes and INJ. Schematic.
