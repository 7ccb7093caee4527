# Sampler: decision hysteresis from the output latch

## Cause

The first output latch was a NAND pair driven directly by op and on. The gate capacitance that each NAND input presents depends on the other input, that is on the latch's state, so op and on were loaded unequally and the decision point moved with the previous output. Starting from BB high moved the flip by 2.43 ps against starting from BB low (tt, schematic).

## Fix

An inverter now buffers each of op and on, and the latch is a NOR pair behind them, so op and on see the same load whatever the state. The inverters have a low threshold (NMOS 0.84 um, PMOS 0.64 um) so that the common-mode dip of op and on does not set both inputs. The latch drives BB through its own inverter. The hysteresis is now below 0.002 ps at tt, ss and ff (samp.hysteresis_ps).

## Run

`signoff sim /tmp/devcfg/dev_samp.toml samp --corner tt` before and after the change, where case 1 of the bench bisects the flip with BB preset high.
