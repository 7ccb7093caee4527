# Coupling transient read as duty error

## Cause

After the input was AC coupled, the nominal duty read 49.89% at tt with the measurement starting at 3 ns. A sine that starts from the operating point leaves an offset of about A/(wRC), 7 mV, on each coupled gate, and it decays with the 2.8 ns time constant of the 20 kohm bias resistor and the coupling capacitor. At 3 ns a third of it was still there.

## Fix

The testbench reads the duty from 8 ns, close to three time constants, where the nominal duty is 49.98% at tt. The circuit was not changed, since a real start-up settles the same network within a few nanoseconds.

## Run

`signoff sim /tmp/devcfg/dev_buf.toml buffer --corner tt --samples 0` with the read window at 3 ns and then at 8 ns, fed from an ideal 50 uA unit reference (schematic).
