# Crossings

The three sign-off corners pair the slow process with the low supply and the cold end, and the fast process with the high supply and the hot end. The specification's ranges also allow the other pairings, and the passives can sit at one end while the transistors sit at the other. We ran the shortest bench of each block once at each of those crossings, with one frame run, before counting the corners as closed.

`make crossings` runs sim/crossings.toml, a configuration that is kept outside signoff/ so that CI does not sign it off. It holds the frame, settle, loop and inject benches and the specification's limits for their rows at six crossings:

| crossing | process | vdd | temperature | passives |
|---|---|---|---|---|
| ss_cold_high | ss | 3.6 V | -40 C | typical |
| ff_hot_low | ff | 3.0 V | 85 C | typical |
| ss_hot_low | ss | 3.0 V | 85 C | typical |
| ff_cold_high | ff | 3.6 V | -40 C | typical |
| tt_passives_high | tt | 3.3 V | 27 C | resistors and capacitors high |
| tt_passives_low | tt | 3.3 V | 27 C | resistors and capacitors low |

## Results

Run: `make crossings` on commit dd63309, in a fresh clone, on the schematic (transistors with estimated wire loads; no block was drawn yet), gmin = 1e-15. Every row was met at every crossing, so nothing was mended and no row was added.

| crossing | steps rising (at least 15) | least slope, mV/decade (at least 20) | settling, us (at most 4) | phase margin, deg (at least 55) | inject linearity (1.8 to 2.2) |
|---|---|---|---|---|---|
| ss_cold_high | 15 | 46.1 | 0.63 | 80.8 | 2.012 |
| ff_hot_low | 15 | 63.9 | 0.71 | 81.7 | 2.026 |
| ss_hot_low | 15 | 63.5 | 0.72 | 81.3 | 2.029 |
| ff_cold_high | 15 | 42.9 | 0.62 | 81.3 | 2.013 |
| tt_passives_high | 15 | 57.8 | 0.76 | 83.8 | 2.018 |
| tt_passives_low | 15 | 55.6 | 0.60 | 78.3 | 2.021 |

The same frame runs printed the headroom that the budgets watch:

| crossing | vr below vdd at the reset sample | lowest column level | dark output | output at 1 uA | power |
|---|---|---|---|---|---|
| ss_cold_high | 512 mV | 0.84 V | 1.765 V | 2.903 V | 157 uW |
| ff_hot_low | 580 mV | 0.74 V | 1.692 V | 2.364 V | 127 uW |
| ss_hot_low | 538 mV | 0.63 V | 1.688 V | 2.400 V | 129 uW |
| ff_cold_high | 553 mV | 0.95 V | 1.762 V | 2.865 V | 153 uW |
| tt_passives_high | 547 mV | 0.79 V | 1.620 V | 2.637 V | 140 uW |
| tt_passives_low | 561 mV | 0.79 V | 1.621 V | 2.619 V | 142 uW |

The least slope is lowest at the cold crossings (43 to 46 mV/decade against 57 at tt), where the subthreshold slope of MLOG falls with absolute temperature; it keeps twice the limit. The output at 1 uA stays 0.6 V or more below vdd, and the column's lowest level stays above the sink's 0.25 V compliance. The passives move only the loop: the phase margin spans 78 to 84 degrees between the low and the high resistor and capacitor corners.
