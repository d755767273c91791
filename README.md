# caplux

caplux is a linear-logarithmic pixel column slice in SKY130, built from the 5 V g5v0d10v5 devices for a 3.0 to 3.6 V supply over -40 to 85 C. Sixteen pixels share a column line. Each pixel integrates its photocurrent on about 62 fF for 1 ms and, once its diode has fallen far enough, hands the current to a subthreshold load, so one frame covers six decades of light (1 pA to 1 uA): linear up to several tens of pA and logarithmic above. The pixel is 16 x 16 um with its photodiode centred and open to light (a fill factor of 15.2%), and its row select is a native nfet in the follower's source. A delta-reset sampling pair and a unity-gain difference buffer driving 2 pF turn each pixel into a voltage that rises with light from about vdd/2 in the dark. A 1:10 calibration source can inject 3.16 nA or 31.6 nA into any pixel through the pixel's own switch, so each pixel's log gain and offset can be measured electrically. A SystemVerilog sequencer at 2 MHz drives the column through a bank of level shifters. A real-number SystemVerilog model of the column, fitted to the extracted layout, and a small Python package (caplux_cal) turn the four calibration measurements, averaged over several frames, into each pixel's correction to photocurrent.

```
        16 pixels + two dummy rows                   column blocks                       output
  Iph --> [MRST MLOG DPD+CPD] --MSF--MSEL(native)--+-- col --+-- column_sink (3 uA, cascoded)
                  |                                |         +-- sampling_pair: SHS -> C_S -> PSF -- vs --+
                 MCAL --------- cal ---------------+         |                  SHR -> C_R -> PSF -- vr --+-- buffer -- out (2 pF)
                                 |                                                                        |
                          calibration_source (1:10, MPRE holds cal)                                       vref = vdd/2
  sequencer (1.8 V logic) --> 54 level shifters (bank) --> rst_n[15:0] sel[15:0] cal_en[15:0] park shs shr cal_lo cal_hi cal_pre
  bias cell (array's left edge) --> bias_sink bias_sample bias_buffer bias_cal, gate lines across every slice
```

## Results

Every transistor row runs on the extracted layout: the layout package (layout/, one file a cell) draws each cell, the column slice and a three-column array, signoff extracts them (capacitance with coupling) and every bench simulates the extraction. The model rows run the real-number model (model/) fitted to the extracted column in the same ngspice session and mismatch sample (two samples at each corner), with the read noise of a .noise estimate at that corner on every read. Corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, passives high), ff_hot (ff, 3.6 V, 85 C, passives low); gmin = 1e-15 in every run. Every figure below is from the CI run on 0c2bcab; the datasheet (section Results) keeps the figures of the earlier runs beside them.

The specification's seven rows:

| row | limit | CI run on 0c2bcab | netlist | corner |
|---|---|---|---|---|
| 1. least output slope over each 0.4 decade, 1 pA to 1 uA | at least 20 mV/decade | 43.4, 38.8, 48.9 | extracted | tt, ss_cold, ff_hot |
| 2. log slope of each half decade, 1 nA to 100 nA | 40 to 85 mV/decade | 63.1 to 68.3 | extracted | tt |
| 3. pixel-to-pixel offset sigma at 100 nA before calibration, 5 mismatch samples | at most 20 mV | 1.27 to 1.75 | extracted, under mismatch | tt |
| 4. deviation of a calibrated pixel from the column mean, 1 nA to 100 nA, read noise on, 8 frames of each measurement | at most 0.1 decade | 0.0177, 0.0146 to 0.0172, 0.0120 to 0.0172 | model | tt, ss_cold, ff_hot |
| 5. settling to 1 mV after row select, dark to 1 uA | at most 4 us | 0.74 | extracted | ss_cold |
| 6. buffer phase margin, difference configuration with 2 pF | at least 55 deg | 81.3, 84.2, 78.7 | extracted | tt, ss_cold, ff_hot |
| 7. column power, with the 16 pixels from 1 pA to 1 uA | at most 200 uW | 140.5 | extracted | tt |

The specification's other figures:

| row | limit | CI run on 0c2bcab | netlist | corner |
|---|---|---|---|---|
| function_typical, function_corners: rising steps over one frame of 16 pixels | at least 15 | 15; 15, 15, 15 | extracted | tt; tt, ss_cold, ff_hot |
| model_agreement: model against the extracted column, 1 nA to 100 nA | at most 10 mV | 1.78 to 1.82, 1.27 to 2.31, 4.79 to 4.82 | model against extracted | tt, ss_cold, ff_hot |
| sequencer_bench: errors of the self-checking bench and reset test | 0 | 0 | RTL with the model, Icarus | RTL |
| sequencer_routing: detailed-route violations, sky130hd | 0 | 0 | routed | the flow's slow and fast corners |
| sequencer_setup, sequencer_hold: worst slack with a 5% derate | at least 0 ns | 393.93, 0.131 | routed with parasitics | the flow's slow and fast corners |
| transition_sigma (stretch) | at most 0.1 decade | 0.0011, 0.0009, 0.0045 | model | tt, ss_cold, ff_hot |
| dark_shift (stretch), 27 C to 85 C | at most 20 mV | 332, unmet | extracted | tt |
| area (stretch, reported) | | pixel 256 um2, sink 739, calibration source 1458, sampling pair 1185, buffer 4933 | layout | |

The project's own rows:

| row | limit | CI run on 0c2bcab | netlist | corner |
|---|---|---|---|---|
| transistor_calibrated_error: row 4's calibration on the extracted column's own reads, read noise on, 8 frames | at most 0.1 decade | 0.0168 to 0.0209, 0.0187, 0.0144 to 0.0173 | extracted | tt, ss_cold, ff_hot |
| calibration_gain: mean measured log gain against the model's own slope | at most 10% | 0.62 to 2.09, 0.61 to 4.47, 0.31 to 2.11 | model | tt, ss_cold, ff_hot |
| slot_check: the model bench's 1 nA read after its shortest wait against a full frame | at most 1 mV | 0.004 to 0.020, 0.009 to 0.056 | extracted | tt, ss_cold |
| cal_ratio: log high less log low over 31.6 nA less 3.16 nA of light | 0.9 to 1.1 | 0.9960, 0.9958, 0.9942 | extracted | tt, ss_cold, ff_hot |
| inject_linearity: pd's fall over 4 us over its fall over the first 2 us of a linear injection | 1.8 to 2.2 | 2.026, 2.026, 2.031 | extracted | tt, ss_cold, ff_hot |
| row_crosstalk_first, row_crosstalk_second: a pixel at 100 pA and at 158 pA, the first two 0.2-decade points above the bend, integrated among rows at 1 uA less among dark rows | at most 1 mV | 0.002, 0.155 | extracted | tt |
| row_crosstalk_null: the same pixels' two integrations among dark rows | at most 0.1 mV | 0.001, 0.045 | extracted | tt |
| sequencer_hold_margin: sequencer_hold against the flow's hold margin | at least 0.1 ns | 0.131 | routed with parasitics | the flow's slow and fast corners |
| sequencer_registered_outputs: outputs not driven by a flip-flop of their own through buffers only | 0 | 0 of 59 | routed | one netlist for both corners |

Row 4 is set on the model, with the read noise of each corner's .noise estimate (393 to 411 uV rms at out) on every read and 8 frames of each calibration measurement averaged, so it shows what a calibration of that length leaves; the same calibration on the extracted column's own reads, with the same noise, is held to the same limit at every corner (transistor_calibrated_error). Row 3 asks for the schematic under mismatch. With the column drawn, the offset bench simulates the extracted column under the same mismatch, which keeps the devices' mismatch and adds the layout's parasitics; the schematic figure (1.32 to 2.02 mV, CI run on dd12305) is in the datasheet. The dark_shift stretch row grew from 276 to 332 mV with the 39 um2 junction of the square pixel, which leaks about 28 pA at 85 C; it stays unmet and listed in signoff/pending.

Every drawn cell passes the kit's KLayout deck, Magic's full rules and LVS (signoff/caplux_layout.toml), which also holds one short row on each block alone. That KLayout deck has no rule for how far hvi reaches past a thick-oxide diffusion or tap (at least 0.18 um in the kit's periphery rules, diff/tap.22), so the layout tests measure it on every drawn cell:

| cell | size, area (layout) | row on the block alone | limit | CI run on 0c2bcab, tt / ss_cold / ff_hot |
|---|---|---|---|---|
| pixel | 16 x 16 um, 256 um2 | reset level's fall at 1 uA of light | at most 3 mV | 1.75, 1.67, 1.77 |
| pixel | | current through an unselected select, the column at the 1 uA level (select_off_low) and parked (select_off_parked) | at most 5 pA | 0.002, 0.0004, 0.17; 0.003, 0.002, 0.17 |
| pixel | | the column with a 1 uA pixel selected (bright_column) | at least 0.25 V | 0.78, 0.43, 1.13 |
| pixel | | vdd less vr at the reset column (reset_headroom) | at least 0.2 V | 0.54, 0.39, 0.68 |
| calibration_source | 16 x 91.1 um, 1458 um2 | high current over low current | 9.5 to 10.5 | 9.99, 9.99, 9.99 |
| column_sink | 16 x 46.2 um, 739 um2 | current; compliance (ss_cold) | 2.9 to 3.1 uA; at most 0.25 V | 3.00 uA; 0.20 V |
| sampling_pair | 16 x 74.1 um, 1185 um2 | vr less vs, one level sampled in both | within 2 mV | 0.03, 0.00, -0.14 |
| buffer | 16 x 308.3 um, 4933 um2 | phase margin | at least 55 deg | 81.3, 84.2, 78.7 |
| level_shifter | 10.8 x 10.1 um, 109 um2 | delay, rising and falling | at most 10 ns | 1.1 and 1.5, 2.0 and 2.4, 1.0 and 0.6 |
| bias | 14 x 819.7 um, 11475 um2 | one slice's low calibration current over the 3.16 nA reference (bias_cal_copy) | 0.95 to 1.05 | 1.020, 1.016, 1.024 |
| column | 16 x 819.7 um, 13114 um2 | settling | at most 4 us | 0.74, 0.74, 0.73 |
| array (bias cell and three slices) | 62 x 819.7 um, 50819 um2 | the middle column's dark pixel, its neighbours dark and then at 1 uA, one row slot each (array_crosstalk; CI run on 7d8e662) | at most 1 mV | 0.301, 0.200, 0.186 |
| array | | the same pixel read twice with its neighbours dark (array_null; CI run on 7d8e662) | at most 0.1 mV | 0.010, 0.003, 0.011 |

The layout test measures the drawn shapes, and `make gds` prints them: the pixel is 16 x 16 um with its opening centred at (8, 8); its photodiode has 39.01 um2 of junction open to light, a fill factor of 15.2%; no n+ diffusion of another node lies within 3 um of the opening (cal 3.22 um, the follower's source 3.58 um, col 4.62 um, a neighbouring pixel's pd 5.03 um); the met5 shield is open over the photodiodes alone inside every outline (625 um2 in the column, 0 in the bias cell, 1875 um2 in the array); and no diffusion outside the photodiodes lies uncovered by metal. The array joins vdd, vss and vlog through the pixels' straps and passes LVS with no name joined.

Run: `.ci/run` on commit 0c2bcab in a fresh clone in a new temporary folder with an empty HOME and neither PYTHON_EXE nor FLOW_HOME set, 2026-12-21, 13.2 minutes on 8 cores, verdict SIGNOFF PASS for both configurations. The longest single run was the row crosstalk bench (7.4 min of CPU); each model bench run took 4.5 to 5.0 min of ngspice CPU. The same `.ci/run` on commit 6919d2c, which changes only documents, tests' helpers and the calibration files written from the run on 0c2bcab, passed in 13.8 minutes with every figure of both configurations the same. The last one, on commit 7d8e662, where the array bench reads its pixel a third time for a null row, passed in 12.8 minutes (longest run the row crosstalk bench, 6.9 min of CPU); it gave every figure of the CI run on 0c2bcab again but the array's, which the table gives from it. The crossings of the specification's ranges (ss at 3.6 V and -40 C, ff at 3.0 V and 85 C, and four more) were run once more on the extracted column of this pixel (the Crossings document, commit cfcb1df): every row was met.

![the drawn column, lying on its side with the pixels at the left and the buffer at the right; the met5 shield covers everything but the sixteen photodiodes](doc/figures/column_layout.png)

![the three-column array, lying on its side: the bias cell along the bottom edge and three slices above it](doc/figures/array_layout.png)

![transfer curve at tt on the extracted column, from the frame run of the CI run on 0c2bcab](doc/figures/transfer_tt.png)

![the model against the extracted column at tt, 16 pixels at five currents, from the model bench of the CI run on 0c2bcab](doc/figures/model_agreement.png)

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
| pixel | vdd vss vlog pd col cal rst_n sel cal_en | pfet reset (4/0.5), nfet log load MLOG (10/1), nfet follower MSF (2/1) with its drain on vdd and a native nfet select (nfet_05v0_nvt, 1/0.9) in its source, nfet injection switch MCAL (2/1), a 6.25 um square photodiode (39 um2) centred and open to light (15.2% of the 16 x 16 um pixel) and a 2.5 x 2.5 um MIM beside it (about 62 fF at pd at tt); vss, vdd and vlog cross both edges on met4 straps |
| column_sink | vdd col bias vss | 3 uA self-biased cascode sink, three copies of the bias cell's 1 uA master, 0.2 V compliance at ss_cold |
| calibration_source | vdd vss cal bias cal_lo cal_hi cal_pre | twelve 4/10 units in weak inversion (the reference unit kept as a dummy with its drain on vss, 1 to ilo, 10 to ihi), steering to cal or to replica loads, MPRE holding cal |
| sampling_pair | vdd vss col shs shs_n shr shr_n bias vs vr | two transmission gates, two 0.5 pF MIMs (6.3 x 38.63 um, so that both fit the slice), two 20/0.5 pfet followers in their own wells at 6 uA |
| buffer | vdd vss vs vr vref bias out | two-stage Miller amplifier (22 uA, 1.15 pF Miller MIM of 14 x 41.2 um) with four 200 kOhm res_high_po resistors 0.69 um wide: out = vref + vr - vs; drawn as buffer_amplifier and buffer_network |
| level_shifter | vdd vddl vss in out out_n | cross-coupled pfets over nfet pull-downs, input inverter on the 1.8 V logic supply |
| bias | vdd vss bias_sink bias_sample bias_buffer bias_cal | the masters of the four biases (1 uA, 1 uA, 2 uA and 3.16 nA from the bench), one unit of their slaves each, a decoupling MIM on each gate line; one cell at the left edge of an array, as tall as the column, under the met5 plate, meeting the pixels' vss and vdd straps on its rails |
| array | the column's ports, with out and pd once for each of three slices | the bias cell and three slices placed by abutment, for the array's own DRC, LVS and column-to-column row |

cells/column.spice (written by scripts/make_column.py) joins the sixteen pixels, a dummy row at each end and the column blocks, and takes its control lines at vdd level and its biases as the bias cell's four gate lines, which cross every slice from edge to edge. The selects are active high (sel0 to sel15 and park, the bottom dummy row's select): the bank takes them from each level shifter's complementary output, so the sequencer keeps its active-low sel_n and park_n, and it holds park_n low while it is in reset. Every bench places the bias cell beside the column or the block under test. The 54 level shifters sit in a bank of their own (cells/shifter_bank.spice, from the same script) that every bench places between the sequencer and the column, because in an array the row lines and column controls are shared and their shifters belong to the periphery. doc/datasheet.md is the datasheet. doc/architecture.md describes the design, the sequencer's slot timing, the budgets, the layout, the model and the calibration; doc/design_review.rst keeps the design reviews, doc/crossings.md the crossings, doc/characterisation.md the datasheet curves and the array designer's figures, and doc/failures.md the failures met.

## Benches

| bench | what it runs | rows | CPU a run (tt) |
|---|---|---|---|
| frame | the column with the sequencer in d_cosim, 16 pixels from 1 pA to 1 uA in 0.4 decade steps, a priming frame and a read frame | function_typical, function_corners, monotonic, power | 1.8 min |
| slope | as frame, 16 pixels from 0.68 nA to 215 nA in 1/6 decade steps; the slope over each half decade from 1 to 100 nA and the gain of each stage | log_slope | 1.8 min |
| offset | one frame, 16 pixels at 100 nA, five mismatch samples | offset_sigma | 0.9 to 1.0 min a sample |
| settle | a dark row just out of reset, then a row at 1 uA, the signal branch tracking | settling | 0.3 min (ss_cold) |
| loop | the buffer with 2 pF, loop broken by a Tian probe | phase_margin | under 0.01 min |
| dark | row 0 read after a full 1 ms in the dark, at 27 C and 85 C, its two slots replayed as sources with the sequencer's timing | dark_shift (stretch) | 0.6 min |
| cal | row 15 reset, read at 3.16 nA and 31.6 nA of light, then in its log low and log high slots with no light, every slot replayed as sources with the sequencer's timing | cal_ratio (0.9 to 1.1) | 0.3 min |
| inject | a 12-cycle linear injection into one pixel | inject_linearity (1.8 to 2.2) | 0.15 min |
| row_crosstalk | the column on the sequencer's image slots replayed as sources for four frames: two test pixels above the bend integrated twice among dark rows and once among rows at 1 uA, at a charge tolerance of 10 aC and a relative tolerance of 1e-4 | row_crosstalk_first, row_crosstalk_second, row_crosstalk_null | 7.4 min |
| model | the noise bench's static states for the read noise, then one ngspice session a corner and mismatch sample on the extracted column: characterisation, the four calibration measurements and reads of every pixel at five currents, then the real-number model fitted in Icarus, driven by the same edges and calibrated by caplux_cal through the sequencer's own frames, with seeded read noise on every read (scripts/model_bench.py); a short run before it measures C at pd for the waits and the calibration source's ratio | calibrated_error, model_agreement, transition_sigma, transistor_calibrated_error, slot_check, calibration_gain | 4.5 to 5.0 min at every corner |
| sequencer | the sequencer's self-checking bench and reset test around the model in Icarus (sim/sequencer_tb.sv) | sequencer_bench | a few seconds |
| sequencer_flow | the stock OpenROAD flow on sky130hd, the output trace, then OpenSTA at each corner with and without a 5% derate | sequencer_routing, sequencer_setup, sequencer_hold, sequencer_hold_margin, sequencer_registered_outputs | about 5 min on two cores |
| reset, select, sink, ratio, pair, shifter, bias | one block alone on its extracted layout, beside the bias cell (signoff/caplux_layout.toml) | the blocks' own rows above | under a second each |
| array | the drawn three-column array: row 8 reset, then read three times, with the neighbouring columns' row 8 dark twice and then at 1 uA (signoff/caplux_layout.toml) | array_crosstalk, array_null, array_neighbour_swing | 0.4 min |

CPU times are ngspice's analysis time on the extracted layout in the CI run on 0c2bcab, with the runs sharing eight cores; the whole `.ci/run` took 13.2 minutes, and the longest single run was the row crosstalk bench (7.4 min of CPU). On the machine of the CI run on e1a1592 the same kind of run took about two and a half times as long. The decks print records that scripts/measure.py turns into figures; tests/test_measure.py holds its known-answer tests, tests/test_rig.py those of the slot replays (the cal bench's and the row crosstalk bench's) and of the bank's selects, tests/test_layout.py those of the layout script, tests/test_model.py those of the model in Icarus, its read noise included, tests/test_model_bench.py those of the model bench's schedule, fit, noise and calibration, tests/test_calibration.py those of caplux_cal, its averaging of frames included, tests/test_characterise.py those of the characterisation scripts and tests/test_sequencer_flow.py those of the flow's output trace; tests/test_layout.py also holds the measures of the open junction, the uncovered diffusion, the open met5 in every outline, the distances from the opening to other nodes' diffusion, the metal over the mirror's channels, each cell's outline and hvi's reach past every thick-oxide diffusion and tap.

Four planted faults run in CI, and each was caught in the run on 0c2bcab:

| fault | slip | caught by |
|---|---|---|
| tests/faults/buffer_miller_tenth.patch | the Miller capacitor entered a tenth of its size, and drawn so | phase_margin on the extracted buffer (8.8 to 11.5 deg) |
| tests/faults/calibration_source_short_unit.patch | the ilo mirror unit entered with l=1 in place of l=10, and drawn so; the 1:10 ratio falls to about 1 | calibrated_error: the model bench's sizing run finds the source at 0.74 to 1.45 to 1 in the six runs, so the bench prints inf without calibrating |
| tests/faults/layout_column_gap.patch | the column track left out of one gap of the slice | the column's LVS |
| tests/faults/sequencer_log_injection_short.patch | the log injection ended one cycle before SHS falls | the sequencer's bench (row sequencer_bench, 210 errors) |
