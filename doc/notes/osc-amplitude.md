# Oscillator core: amplitude and device stress

## 1. Cause

With a fixed 1.5 mA tail the core ran at 1.07 to 1.45 V differential peak at tt and up to 1.58 V at ff, because the tank's parallel resistance rises with frequency (the top band's is about 1.35 times the bottom band's). The knob's switch nodes, held at the replica foot (0.32 V), then swung to -0.2 to -0.45 V, so their junctions conducted every cycle, the knob switch's gate saw 2.1 V with VFB near VDD, and the bank and the injection switch saw 2.07 V from gate to drain at ff. A uniform cut of the tail to 1.2 to 1.35 mA with a wider pair took the ss start margin to 1.77 to 1.88.

## 2. Fix

The tail now follows the band. A base of 18 units of VBN runs band 0, and segments switched by BAND0 to BAND3 add half a unit a band, so band 15 runs at 1.24 mA and band 0 at 0.89 mA (operating point, schematic tt). Band 15 keeps most of its former current and so its start margin, while the top band, whose loss is lowest, runs at less. The knob's switch nodes moved from the replica foot to a divider at 0.45 of VGB (0.46 V at tt), and the knob switches became LVT so that the knob still turns within the DAC's range.

The osc bench now prints the largest oxide voltage and the most forward-biased junction over every MOS and well diode of ilcm_osc, at every band and code it runs. The final figures are given in the following table (schematic). The ff row comes from a copy of the core without the injection switch's p-well diode, because the bench does not converge at ff with it (osc-ff-op.md).

| Corner | amp_min_v | amp_max_v | ct_min_v | ct_max_v | max_oxide_v | max_junction_fwd_v |
|---|---|---|---|---|---|---|
| tt | 0.881 | 1.039 | 1.203 | 1.249 | 1.817 | 0.543 |
| ss | 0.793 | 0.930 | 1.120 | 1.171 | 1.731 | 0.492 |
| ff | 0.948 | 1.191 | 1.298 | 1.339 | 1.903 | 0.620 |

The largest oxide voltage is on a closed bank switch (gate at VDD, its nodes dipping 13 to 20 mV below VSS), 1.90 V at ff against the 1.95 V aim. The most forward junction is the injection switch's drain against its p-well, which sits at CT, so each trough of a drain forward-biases it by about half the differential swing. That belongs to the injection switch and its p-well bias, not to the amplitude, and it remains above the 0.3 V aim. Every other junction of the core stays within 0.035 V of zero forward bias, the knob's switch nodes included.

CT may lie anywhere from 1.0 to 1.3 V with the centre tap's final design, so the core was also run with CT held at 1.0 V and at 1.3 V by a DC source in place of its diode (tt, bands 0 and 15, codes 0, 32 and 63). It oscillates at both, with the results in the following table.

| CT | Amplitude (V) | Drains (V) | Start margin | Frequency against CT = 1.3 V |
|---|---|---|---|---|
| 1.0 V | 0.79 to 0.95 | 0.49 to 1.45 | 2.40 to 2.93 | -1.2% (band 0), -0.8% (band 15) |
| 1.3 V | 0.86 to 1.05 | 0.73 to 1.79 | 2.44 to 2.99 | |

At CT = 1.0 V a drain's trough comes within 0.05 V of the tail node (0.45 V in oscillation), so the pair leaves saturation at its own conduction peak, which is why the amplitude falls. The frequency moves by about 4% per volt of CT on band 0, so the range's margins of the osc bench hold only for the CT it ran with.

## 3. Run

Private decks of core, coil and loads at tt, ss and ff (bands 0, 7, 8 and 15, VFB from a DC source at the DAC's code 0, 32 and 63 levels), with tail bases of 16 to 21 units, and at tt with CT held at 1.0 and 1.3 V, then `signoff sim signoff/ilcm.toml osc --corner tt` and the same script at ss from a private run folder, schematic.
