# Oscillator bench: measures that could pass without a value

## 1. Cause

benches/osc.sh read the DAC's output with `meas tran vfbpoint find v(vfb) at=...` without presetting vfbpoint, so a failed sample would have kept the previous point's value and passed as a valid VFB. The AC measures of the start margin were preset to 0 only in part, and a failed `find` left a quotient of zeros. Its tables were made with `vector(N)`, which holds 0 to N-1, so an entry that no point wrote read as its own index (fc0[5] = 5 GHz, for example) and only entries 0 and 1 were caught by the check for frequencies at or below 1 GHz.

## 2. Fix

Every measure is now preset in the plot it runs in, to a value that it cannot return (-1 for times and voltages, -1e9 for conductances), and is checked before use. Every table starts at 0 or -1 instead of its index. A failed measure, an unwritten table entry, a point count other than 170 or a margin count other than 48 adds to sim_failures, and the bench exits with an error unless that count is 0. The bench also checks that every figure it prints, the new stress, amplitude and CT figures included, is a number.

## 3. Run

`signoff sim signoff/ilcm.toml osc --corner tt` on benches/osc.sh, schematic, and the same script at ss and ff from a private run folder.
