# caplux

caplux is a linear-logarithmic pixel column slice in SKY130, built from the 5 V g5v0d10v5 devices for a 3.0 to 3.6 V supply over -40 to 85 C. Sixteen pixels share a column line. Each pixel integrates its photocurrent on about 52 fF for 1 ms and, once its diode has fallen far enough, hands the current to a subthreshold load, so one frame covers six decades of light (1 pA to 1 uA): linear up to a few tens of pA and logarithmic above. A delta-reset sampling pair and a unity-gain difference buffer driving 2 pF turn each pixel into a voltage that rises with light from about vdd/2 in the dark. A 1:10 calibration source can inject 3.16 nA or 31.6 nA into any pixel through the pixel's own switch, so each pixel's log gain and offset can be measured electrically. A SystemVerilog sequencer at 2 MHz drives the column through a bank of level shifters. A real-number SystemVerilog model of the column, fitted to the extracted layout, and a small Python package (caplux_cal) turn the four calibration measurements into each pixel's correction to photocurrent.

```
        16 pixels + two dummy rows               column blocks                       output
  Iph --> [MRST MLOG DPD+CPD] --MSF--MSEL--+-- col --+-- column_sink (3 uA, cascoded)
                  |                        |         +-- sampling_pair: SHS -> C_S -> PSF -- vs --+
                 MCAL --------- cal -------+         |                  SHR -> C_R -> PSF -- vr --+-- buffer -- out (2 pF)
                                 |                                                                |
                          calibration_source (1:10, MPRE holds cal)                               vref = vdd/2
  sequencer (1.8 V logic) --> 54 level shifters (bank) --> rst_n[15:0] sel_n[15:0] cal_en[15:0] park_n shs shr cal_lo cal_hi cal_pre
  bias cell (array's left edge) --> bias_sink bias_sample bias_buffer bias_cal, gate lines across every slice
```

## Results

Every transistor row below runs on the extracted layout: the layout package (layout/, one file a cell) draws each cell, the column slice and a three-column array, signoff extracts them (capacitance with coupling) and every bench simulates the extraction. The model rows run the real-number model (model/) fitted to the extracted column in the same ngspice session and mismatch sample (two samples at each corner). Corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, passives high), ff_hot (ff, 3.6 V, 85 C, passives low); gmin = 1e-15 in every run.

The column of the CI run on e1a1592 has its photodiode open to light (20 um2, a fill factor of 10.4%), a met5 light shield, and its biases from the bias cell at the array's left edge. The column of the CI run on 413b731 had an 8 um2 photodiode under the pixel's MIM and masters in every block. The schematic column, with estimated wire loads, is the CI run on dd12305, before the layout.

| row | limit | schematic, CI run on dd12305 | CI run on 413b731 | CI run on e1a1592 | netlist | corner |
|---|---|---|---|---|---|---|
| function_typical: rising steps over one frame | at least 15 | 15 | 15 | 15 | extracted | tt |
| function_corners | at least 15 | 15, 15, 15 | 15, 15, 15 | 15, 15, 15 | extracted | tt, ss_cold, ff_hot |
| monotonic: least slope over each 0.4 decade, 1 pA to 1 uA | at least 20 mV/decade | 57.2, 45.4, 62.3 | 52.3, 41.2, 59.7 | 51.3, 40.0, 57.9 | extracted | tt, ss_cold, ff_hot |
| log_slope: each half decade, 1 nA to 100 nA | 40 to 85 mV/decade | 66.7 to 67.6 | 67.0 to 69.2 | 65.1 to 69.1 | extracted | tt |
| offset_sigma at 100 nA, 5 mismatch samples | at most 20 mV | 1.32 to 2.02 | 1.26 to 2.03 | 1.33 to 2.08 | extracted, under mismatch | tt |
| calibrated_error, on the model | at most 0.1 decade | not run, built after the layout | 0.00001 to 0.00009 | 0.00002, 0.00002, 0.00006 to 0.00011 | model | tt, ss_cold, ff_hot |
| settling, dark to 1 uA, to 1 mV | at most 4 us | 0.68 | 0.72 | 0.75 | extracted | ss_cold |
| phase_margin, difference configuration with 2 pF | at least 55 deg | 81.2, 84.3, 78.4 | 81.1, 84.0, 78.4 | 81.3, 84.2, 78.7 | extracted | tt, ss_cold, ff_hot |
| power | at most 200 uW | 141.1 | 140.7 | 140.5 | extracted | tt |
| model_agreement, model against the extracted column, 1 nA to 100 nA | at most 10 mV | not run, built after the layout | 2.5 to 2.6, 2.0 to 2.1, 4.0 to 4.1 | 1.5 to 1.6, 1.9 to 2.7, 4.7 to 4.9 | model against extracted | tt, ss_cold, ff_hot |
| sequencer_bench: errors of the self-checking bench and reset test (Icarus) | 0 | not run, built after the layout | 0 | 0 | RTL with the model | RTL |
| sequencer_routing: detailed-route violations, sky130hd | 0 | not run, built after the layout | 0 | 0 | sequencer on sky130hd, routed | the flow's slow and fast corners |
| sequencer_setup, sequencer_hold: worst slack with a 5% derate | at least 0 ns | not run, built after the layout | 394.08, 0.075 | 394.06, 0.120 | sequencer on sky130hd, routed with parasitics | the flow's slow and fast corners |
| sequencer_hold_margin (the project's own): sequencer_hold against the flow's hold margin | at least 0.1 ns | not run, built after the layout | not a row (0.075) | 0.120 | sequencer on sky130hd, routed with parasitics | the flow's slow and fast corners |
| sequencer_registered_outputs (the project's own): outputs not driven by a flip-flop of their own through buffers only | 0 | not run, built after the layout | not a row | 0 of 59 | sequencer on sky130hd, routed | one netlist for both corners |
| transition_sigma (stretch, on the model) | at most 0.1 decade | not run, built after the layout | 0.0011 to 0.0042 | 0.0009 to 0.0045 | model | tt, ss_cold, ff_hot |
| dark_shift (stretch), 27 C to 85 C | at most 20 mV | 212, unmet | 199, unmet | 276, unmet | extracted | tt |
| cal_ratio (the project's own): log high less log low over 31.6 nA less 3.16 nA of light | 0.9 to 1.1 | 0.9993, 0.9996, 0.9980 | 0.9932, 0.9968, 0.9898 | 0.9877, 0.9934, 0.9843 | extracted | tt, ss_cold, ff_hot |
| inject_linearity (the project's own): pd's fall over 4 us over its fall over the first 2 us of a linear injection | 1.8 to 2.2 | 2.019, 2.010, 2.024 | 2.101, 2.095, 2.106 | 2.014, 2.008, 2.018 | extracted | tt, ss_cold, ff_hot |
| transistor_calibrated_error (the project's own): row 4's calibration on the extracted column's own reads | at most 0.1 decade | not run, built after the layout | 0.003 to 0.018 (printed, not a row, with each pixel's own gain) | 0.0049 to 0.0054, 0.030 to 0.044, 0.0038 to 0.0048 | extracted | tt, ss_cold, ff_hot |
| slot_check (the project's own): the model bench's 1 nA read after its shortest wait against a full frame | at most 1 mV | not run, built after the layout | 0.17 to 0.30, 0.10 to 0.17 | 0.32 to 0.48, 0.28 to 0.33 | extracted | tt, ss_cold |
| calibration_gain (the project's own): mean measured log gain against the model's own slope | at most 10% | not run, built after the layout | 0.49 to 2.26, 0.50 to 1.87, 0.17 to 0.62 | 0.47 to 1.02, 0.05 to 0.27, 0.90 to 1.23 | model | tt, ss_cold, ff_hot |

Row 4 (calibrated_error) is set on the model, which the calibration takes back to its own equations almost exactly, so the same four-measurement calibration on the extracted column's own reads in the same runs is held to the same limit at every corner (transistor_calibrated_error). The model's linear reads (dark frame and the two linear injections) are 42 to 99 mV off the transistors and gate nothing: the model leaves out the charge that MCAL returns to pd when it opens and the follower's gain near the reset level. The datasheet (doc/datasheet.md) has the curves.

Row 3 (offset_sigma) asks for the schematic under mismatch. With the column drawn, the offset bench simulates the extracted column under the same mismatch, which keeps the devices' mismatch and adds the layout's parasitics; the schematic figure is the one from dd12305. The dark_shift stretch row grew from 199 to 276 mV with the photodiode that light can reach, which leaks about twice as much at 85 C; it stays unmet and listed in signoff/pending.

Every drawn cell passes the kit's KLayout deck, Magic's full rules and LVS (signoff/caplux_layout.toml), which also holds one short row on each block alone:

| cell | size, area (layout) | row on the block alone | limit | extracted layout, CI run on e1a1592, tt / ss_cold / ff_hot |
|---|---|---|---|---|
| pixel | 16 x 12 um, 192 um2 | reset level's fall at 1 uA of light | at most 3 mV | 1.75, 1.67, 1.77 |
| calibration_source | 16 x 91.1 um, 1458 um2 | high current over low current | 9.5 to 10.5 | 9.99, 9.99, 9.99 |
| column_sink | 16 x 46.2 um, 739 um2 | current; compliance (ss_cold) | 2.9 to 3.1 uA; at most 0.25 V | 3.00 uA; 0.20 V |
| sampling_pair | 16 x 74.1 um, 1185 um2 | vr less vs, one level sampled in both | within 2 mV | 0.03, 0.00, -0.14 |
| buffer | 16 x 308.3 um, 4933 um2 | phase margin | at least 55 deg | 81.3, 84.2, 78.7 |
| level_shifter | 10.8 x 10.1 um, 109 um2 | delay, rising and falling | at most 10 ns | 1.2 and 1.5, 2.1 and 2.4, 1.0 and 0.7 |
| bias | 14 x 528.7 um, 7401 um2 | one slice's low calibration current over the 3.16 nA reference (bias_cal_copy) | 0.95 to 1.05 | 1.020, 1.016, 1.024 |
| column | 16 x 747.7 um, 11962 um2 | settling | at most 4 us | 0.76, 0.75, 0.74 |
| array (bias cell and three slices) | 62 x 747.7 um, 46355 um2 | the middle column's dark pixel, its neighbours dark and then at 1 uA, one row slot each (array_crosstalk) | at most 1 mV | 0.107, 0.031, 0.112 |

The layout test measures the drawn shapes: the pixel's photodiode has 19.96 um2 of junction open to light, a fill factor of 10.4% of the 16 x 12 um outline, and no diffusion outside the photodiodes lies uncovered by metal in the column, the bias cell or the array (0 um2, against 1789 um2 before the met5 shield). `make gds` prints both.

Run: `.ci/run` on commit e1a1592 in a fresh clone in a new temporary folder with an empty HOME and neither PYTHON_EXE nor FLOW_HOME set, 2026-12-21, 21 minutes on 8 cores (on a machine on which a model bench run takes 11 to 13 minutes of CPU, about three times as long as on the machine of the run on 413b731), verdict SIGNOFF PASS for both configurations. The CI run on 937ad55, whose model bench takes the source's ratio at slightly other times of its sizing run and whose documents follow these figures, gave every figure of both configurations the same, in 23.6 minutes (longest run the model bench at ss_cold, 14.6 min of CPU). The crossings of the specification's ranges (ss at 3.6 V and -40 C, ff at 3.0 V and 85 C, and four more) are in doc/crossings.md; they were run on the column before the pixel was opened to light and not since.

![the drawn column, lying on its side with the pixels at the left and the buffer at the right; the met5 shield covers everything but the sixteen photodiodes](doc/figures/column_layout.png)

![the three-column array, lying on its side: the bias cell along the bottom edge and three slices above it](doc/figures/array_layout.png)

![transfer curve at tt on the extracted column, from the frame run of the CI run on e1a1592](doc/figures/transfer_tt.png)

![the model against the extracted column at tt, 16 pixels at five currents, from the model bench of the CI run on e1a1592](doc/figures/model_agreement.png)

## Commands

| command | what it does |
|---|---|
| `make check` | the test command and all of CI: builds the sequencer's d_cosim model from source, checks the generated netlists against their scripts, runs the unit tests, installs caplux_cal into a throwaway venv (`make package-check`), runs `signoff run` on every configuration in signoff/, and prints signoff/pending |
| `make gds` | draws every cell and the column slice into build/gds/ (`python -m layout`, one file a cell under layout/; the GDS is never committed) |
| `make figures` | writes the layout pictures in doc/figures/ from the GDS |
| `make sim` | the frame bench at tt on the extracted column: prints the sixteen outputs and writes build/transfer_tt.png |
| `make crossings` | each block's shortest bench and one frame at the crossings of the specification's ranges, outside CI (sim/crossings.toml; results in doc/crossings.md) |
| `make sequencer-bench`, `make sequencer-flow` | the sequencer's self-checking bench and reset test in Icarus; the sequencer through the stock OpenROAD flow on sky130hd, the trace of its outputs to their flip-flops and its slack at both corners, without and with the derate (scripts/sequencer_flow.sh) |
| `make model-figures` | the model against the transistors and the calibrated error per pixel, from the model bench runs of the last `make check` |
| `make datasheet-figures`, `make crosstalk`, `make dark-temperature`, `make noise` | the datasheet curves and the array designer's figures on the extracted column, each run once, outside CI (sim/characterisation.toml; results in doc/characterisation.md) |
| `pip install .`, then `caplux-cal extract ...`, `caplux-cal correct ...` | installs caplux_cal, which has no dependencies, from a clone, and runs the four-measurement calibration of a column (the datasheet, section Calibration); `python3 -m caplux_cal` runs it from the clone without installing |
| `make package-check` | installs caplux_cal with pip into a throwaway venv under build/package, offline, and runs caplux-cal on the shipped tt measurements |
| `make calibration-files` | writes doc/calibration/, each corner's four measurements and parameters, from the model bench runs of the last `make check` |

`.ci/run` checks that the tools are on the machine and calls `make check`. The project needs `signoff`, the sign-off command installed on the machine (`signoff help`); only its last line SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed stands in signoff/pending. It also needs ngspice 45 with its d_cosim library for Icarus (ivlng), Icarus Verilog, Python 3.11 or later with its standard library, a Python with the klayout module for the layout script ($PYTHON_EXE, else /opt/eda/bin/python3), OpenROAD with Yosys and the OpenROAD flow scripts ($FLOW_HOME, else /opt/orfs/flow), jq (Debian's package, which `.ci/run` installs when it is missing), and the sky130A kit under PDK_ROOT. `make sim` also installs matplotlib into build/venv for the plot.

## Blocks

| cell | ports | what it is |
|---|---|---|
| pixel | vdd vss vlog pd col cal rst_n sel_n cal_en | pfet reset (4/0.5), nfet log load MLOG (10/1), nfet follower MSF (2/1) with a pfet drain select, nfet injection switch MCAL (2/1), a 20 um2 photodiode open to light (10.4% of the 16 x 12 um pixel) and a 2.5 x 2.5 um MIM over the log load (about 52 fF at pd at tt) |
| column_sink | vdd col bias vss | 3 uA self-biased cascode sink, three copies of the bias cell's 1 uA master, 0.2 V compliance at ss_cold |
| calibration_source | vdd vss cal bias cal_lo cal_hi cal_pre | twelve 4/10 units in weak inversion (the reference unit kept as a dummy with its drain on vss, 1 to ilo, 10 to ihi), steering to cal or to replica loads, MPRE holding cal |
| sampling_pair | vdd vss col shs shs_n shr shr_n bias vs vr | two transmission gates, two 0.5 pF MIMs (6.3 x 38.63 um, so that both fit the slice), two 20/0.5 pfet followers in their own wells at 6 uA |
| buffer | vdd vss vs vr vref bias out | two-stage Miller amplifier (22 uA, 1.15 pF Miller MIM of 14 x 41.2 um) with four 200 kOhm res_high_po resistors 0.69 um wide: out = vref + vr - vs; drawn as buffer_amplifier and buffer_network |
| level_shifter | vdd vddl vss in out out_n | cross-coupled pfets over nfet pull-downs, input inverter on the 1.8 V logic supply |
| bias | vdd vss bias_sink bias_sample bias_buffer bias_cal | the masters of the four biases (1 uA, 1 uA, 2 uA and 3.16 nA from the bench), one unit of their slaves each, a decoupling MIM on each gate line; one cell at the left edge of an array |
| array | the column's ports, with out and pd once for each of three slices | the bias cell and three slices placed by abutment, for the array's own DRC, LVS and column-to-column row |

cells/column.spice (written by scripts/make_column.py) joins the sixteen pixels, a dummy row at each end and the column blocks, and takes its control lines at vdd level and its biases as the bias cell's four gate lines, which cross every slice from edge to edge. Every bench places the bias cell beside the column or the block under test. The 54 level shifters sit in a bank of their own (cells/shifter_bank.spice, from the same script) that every bench places between the sequencer and the column, because in an array the row lines and column controls are shared and their shifters belong to the periphery. doc/datasheet.md is the datasheet. doc/architecture.md describes the design, the sequencer's slot timing, the budgets, the layout, the model and the calibration; doc/design_review.rst keeps the design reviews, doc/crossings.md the crossings, doc/characterisation.md the datasheet curves and the array designer's figures, and doc/failures.md the failures met.

## Benches

| bench | what it runs | rows | CPU a run (tt) |
|---|---|---|---|
| frame | the column with the sequencer in d_cosim, 16 pixels from 1 pA to 1 uA in 0.4 decade steps, a priming frame and a read frame | function_typical, function_corners, monotonic, power | 5.4 min |
| slope | as frame, 16 pixels from 0.68 nA to 215 nA in 1/6 decade steps; the slope over each half decade from 1 to 100 nA and the gain of each stage | log_slope | 5.4 min |
| offset | one frame, 16 pixels at 100 nA, five mismatch samples | offset_sigma | 2.5 to 3.4 min a sample |
| settle | a dark row just out of reset, then a row at 1 uA, the signal branch tracking | settling | 0.7 min (ss_cold) |
| loop | the buffer with 2 pF, loop broken by a Tian probe | phase_margin | under 0.01 min |
| dark | row 0 read after a full 1 ms in the dark, at 27 C and 85 C, its two slots replayed as sources with the sequencer's timing | dark_shift (stretch) | 2.0 min |
| cal | row 15 reset, read at 3.16 nA and 31.6 nA of light, then in its log low and log high slots with no light, every slot replayed as sources with the sequencer's timing | cal_ratio (0.9 to 1.1) | 0.9 min |
| inject | a 12-cycle linear injection into one pixel | inject_linearity (1.8 to 2.2) | 0.5 min |
| model | one ngspice session a corner and mismatch sample on the extracted column: characterisation, the four calibration measurements and reads of every pixel at five currents, then the real-number model fitted in Icarus, driven by the same edges and calibrated by caplux_cal through the sequencer's own frames (scripts/model_bench.py); a short run before it measures C at pd for the waits and the calibration source's ratio | calibrated_error, model_agreement, transition_sigma, transistor_calibrated_error, slot_check, calibration_gain | 11.3 to 12.8 min (11.9 to 13.0 at ss_cold, 12.8 at ff_hot) |
| sequencer | the sequencer's self-checking bench and reset test around the model in Icarus (sim/sequencer_tb.sv) | sequencer_bench | a few seconds |
| sequencer_flow | the stock OpenROAD flow on sky130hd, the output trace, then OpenSTA at each corner with and without a 5% derate | sequencer_routing, sequencer_setup, sequencer_hold, sequencer_hold_margin, sequencer_registered_outputs | about 5 min on two cores |
| reset, sink, ratio, pair, shifter, bias | one block alone on its extracted layout, beside the bias cell (signoff/caplux_layout.toml) | the blocks' own rows above | under a second each |
| array | the drawn three-column array: row 8 reset, then read twice, with the neighbouring columns' row 8 dark and then at 1 uA (signoff/caplux_layout.toml) | array_crosstalk, array_neighbour_swing | 1.1 to 1.3 min |

CPU times are ngspice's analysis time on the extracted layout in the CI run on e1a1592, with the runs sharing eight cores; the whole `.ci/run` took 21 minutes, and the longest single run was the model bench at ss_cold (13.0 min of CPU). The same benches took about a third of that on the machine of the CI run on 413b731 (18.8 minutes in all, 5.0 min for the longest run). The decks print records that scripts/measure.py turns into figures; tests/test_measure.py holds its known-answer tests, tests/test_rig.py those of the cal bench's slot replay, tests/test_layout.py those of the layout script, tests/test_model.py those of the model in Icarus, tests/test_model_bench.py those of the model bench's schedule, fit and calibration, tests/test_calibration.py those of caplux_cal, tests/test_characterise.py those of the characterisation scripts and tests/test_sequencer_flow.py those of the flow's output trace; tests/test_layout.py also holds the measures of the open junction, the uncovered diffusion, the metal over the mirror's channels and each cell's outline.

Four planted faults run in CI, and each was caught in the run on e1a1592:

| fault | slip | caught by |
|---|---|---|
| tests/faults/buffer_miller_tenth.patch | the Miller capacitor entered a tenth of its size, and drawn so | phase_margin on the extracted buffer |
| tests/faults/calibration_source_short_unit.patch | the ilo mirror unit entered with l=1 in place of l=10, and drawn so; the 1:10 ratio falls to about 1.01 | calibrated_error: the model bench's sizing run finds the source at 0.76 to 1.39 to 1 in the six runs, so the bench prints inf without calibrating |
| tests/faults/layout_column_gap.patch | the column track left out of one gap of the slice | the column's LVS |
| tests/faults/sequencer_log_injection_short.patch | the log injection ended one cycle before SHS falls | the sequencer's bench (row sequencer_bench) |
