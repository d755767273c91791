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

Every transistor row below runs on the extracted layout: the layout package (layout/, one file a cell) draws each cell and the column slice, signoff extracts them (capacitance with coupling) and every bench simulates the extraction. The schematic column, with estimated wire loads, is the CI run on dd12305, before the layout. The model rows run the real-number model (model/) fitted to the extracted column in the same ngspice session and mismatch sample (two samples at each corner). The later CI runs, on b019820 and on the commit after it, gave the same figures. Corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, passives high), ff_hot (ff, 3.6 V, 85 C, passives low); gmin = 1e-15 in every run.

| row | limit | schematic, CI run on dd12305 | CI run on 413b731 | netlist of the CI run | corner |
|---|---|---|---|---|---|
| function_typical: rising steps over one frame | at least 15 | 15 | 15 | extracted | tt |
| function_corners | at least 15 | 15, 15, 15 | 15, 15, 15 | extracted | tt, ss_cold, ff_hot |
| monotonic: least slope over each 0.4 decade, 1 pA to 1 uA | at least 20 mV/decade | 57.2, 45.4, 62.3 | 52.3, 41.2, 59.7 | extracted | tt, ss_cold, ff_hot |
| log_slope: each half decade, 1 nA to 100 nA | 40 to 85 mV/decade | 66.7 to 67.6 | 67.0 to 69.2 | extracted | tt |
| offset_sigma at 100 nA, 5 mismatch samples | at most 20 mV | 1.32 to 2.02 | 1.26 to 2.03 | extracted, under mismatch | tt |
| calibrated_error, on the model | at most 0.1 decade | not run, built after the layout | 0.00001 to 0.00009 | model | tt, ss_cold, ff_hot |
| settling, dark to 1 uA, to 1 mV | at most 4 us | 0.68 | 0.72 | extracted | ss_cold |
| phase_margin, difference configuration with 2 pF | at least 55 deg | 81.2, 84.3, 78.4 | 81.1, 84.0, 78.4 | extracted | tt, ss_cold, ff_hot |
| power | at most 200 uW | 141.1 | 140.7 | extracted | tt |
| model_agreement, model against the extracted column, 1 nA to 100 nA | at most 10 mV | not run, built after the layout | 2.5 to 2.6, 2.0 to 2.1, 4.0 to 4.1 | model against extracted | tt, ss_cold, ff_hot |
| sequencer_bench: errors of the self-checking bench and reset test (Icarus) | 0 | not run, built after the layout | 0 | RTL with the model | RTL |
| sequencer_routing: detailed-route violations, sky130hd | 0 | not run, built after the layout | 0 | sequencer on sky130hd, routed | the flow's slow and fast corners |
| sequencer_setup, sequencer_hold: worst slack with a 5% derate | at least 0 ns | not run, built after the layout | 394.08, 0.075 | sequencer on sky130hd, routed with parasitics | the flow's slow and fast corners |
| sequencer_hold_margin (the project's own): sequencer_hold against the flow's hold margin | at least 0.1 ns | not run, built after the layout | not a row yet (0.075) | sequencer on sky130hd, routed with parasitics | the flow's slow and fast corners |
| sequencer_registered_outputs (the project's own): outputs not driven by a flip-flop of their own through buffers only | 0 | not run, built after the layout | not a row yet | sequencer on sky130hd, routed | one netlist for both corners |
| transition_sigma (stretch, on the model) | at most 0.1 decade | not run, built after the layout | 0.0011 to 0.0042 | model | tt, ss_cold, ff_hot |
| dark_shift (stretch), 27 C to 85 C | at most 20 mV | 212, unmet | 199, unmet | extracted | tt |
| cal_ratio (the project's own): log high less log low over 31.6 nA less 3.16 nA of light | 0.9 to 1.1 | 0.9993, 0.9996, 0.9980 | 0.9932, 0.9968, 0.9898 | extracted | tt, ss_cold, ff_hot |
| inject_linearity (the project's own): pd's fall over 4 us over its fall over the first 2 us of a linear injection | 1.8 to 2.2 | 2.019, 2.010, 2.024 | 2.101, 2.095, 2.106 | extracted | tt, ss_cold, ff_hot |
| transistor_calibrated_error (the project's own): row 4's calibration on the extracted column's own reads | at most 0.1 decade | not run, built after the layout | 0.003 to 0.004, 0.015 to 0.018, 0.002 to 0.003 (printed, not yet a row, with each pixel's own gain) | extracted | tt, ss_cold, ff_hot |
| slot_check (the project's own): the model bench's 1 nA read after its shortest wait against a full frame | at most 1 mV | not run, built after the layout | 0.17 to 0.30, 0.10 to 0.17 | extracted | tt, ss_cold |
| calibration_gain (the project's own): mean measured log gain against the model's own slope | at most 10% | not run, built after the layout | 0.49 to 2.26, 0.50 to 1.87, 0.17 to 0.62 | model | tt, ss_cold, ff_hot |

Row 4 (calibrated_error) is set on the model, which the calibration takes back to its own equations almost exactly, so the same four-measurement calibration on the extracted column's own reads in the same runs is held to the same limit at every corner (transistor_calibrated_error). The model's linear reads (dark frame and the two linear injections) are 41 to 75 mV off the transistors and gate nothing: the model leaves out the charge that MCAL returns to pd when it opens and the follower's gain near the reset level. The datasheet (doc/datasheet.md) has the curves.

Row 3 (offset_sigma) asks for the schematic under mismatch. With the column drawn, the offset bench simulates the extracted column under the same mismatch, which keeps the devices' mismatch and adds the layout's parasitics; the schematic figure is the one from dd12305. The schematic cal_ratio came from four whole frames, the extracted one from the replayed slots (see Benches).

Every drawn cell passes the kit's KLayout deck, Magic's full rules and LVS (signoff/caplux_layout.toml), which also holds one short row on each block alone:

| cell | area (layout) | row on the block alone | limit | extracted layout, CI run on 413b731, tt / ss_cold / ff_hot |
|---|---|---|---|---|
| pixel | 16 x 12 um, 192 um2 | reset level's fall at 1 uA of light | at most 3 mV | 1.75, 1.67, 1.77 |
| calibration_source | 1418 um2 | high current over low current | 9.5 to 10.5 | 9.99, 9.99, 9.99 |
| column_sink | 739 um2 | current; compliance (ss_cold) | 2.9 to 3.1 uA; at most 0.25 V | 3.00 uA; 0.20 V |
| sampling_pair | 1436 um2 | vr less vs, one level sampled in both | within 2 mV | 0.03, 0.00, -0.14 |
| buffer | 4933 um2 | phase margin | at least 55 deg | 81.1, 84.0, 78.4 |
| level_shifter | 109 um2 | delay, rising and falling | at most 10 ns | 1.2 and 1.5, 2.1 and 2.4, 1.0 and 0.7 |
| column | 16 x 748 um, 11975 um2 | settling | at most 4 us | 0.67 to 0.72 |

Run: `.ci/run` on commit 413b731 in a fresh clone with an empty HOME, 2026-12-21, 18.8 minutes on 8 cores, verdict SIGNOFF PASS for both configurations; signoff/pending then also listed the datasheet, which the next commit adds with these figures. The crossings of the specification's ranges (ss at 3.6 V and -40 C, ff at 3.0 V and 85 C, and four more) are in doc/crossings.md.

Since then the four biases come from the bias cell at the array's left edge (doc/architecture.md, Biases across the array), and the column has a dummy row at each end. On commit 21936bf, outside CI, `signoff run signoff/caplux_layout.toml` passed (both DRC decks, LVS and extraction for all ten cells, every block row at tt, ss_cold and ff_hot, and the layout fault). The bias cell is 14 x 528.7 um (7401 um2) and the column 16 x 747.7 um (11963 um2). The bias cell's own row, bias_cal_copy (one slice's low calibration current over the 3.16 nA reference, 0.95 to 1.05), read 1.020, 1.016 and 1.024; calibration_ratio 9.99 at each corner, column_settling 0.73 to 0.75 us, buffer_phase_margin 81.3, 84.2 and 78.6 deg, sink_current 3.00 uA and sink_compliance 0.20 V at ss_cold. In caplux.toml, `signoff sim` on the same commit gave: frame at tt 15 rising steps, 52.3 mV/decade at the least and 140.7 uW; settle at ss_cold 0.74 us; loop at ss_cold 84.2 deg; cal at tt 0.993; the model bench at tt, calibrated_error 0.00001 decade, model_agreement 1.08 to 1.35 mV and slot_check 0.30 mV (13.9 to 14.1 minutes of ngspice CPU a sample on a shared machine). The other corners of caplux.toml, its faults and the offset, slope, dark and inject benches were not run on it.

![the drawn column, lying on its side with the pixels at the left and the buffer at the right](doc/figures/column_layout.png)

![transfer curve at tt on the extracted column, from the frame run of the CI run on 413b731](doc/figures/transfer_tt.png)

![the model against the extracted column at tt, 16 pixels at five currents, from the model bench of the CI run on 413b731](doc/figures/model_agreement.png)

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
| frame | the column with the sequencer in d_cosim, 16 pixels from 1 pA to 1 uA in 0.4 decade steps, a priming frame and a read frame | function_typical, function_corners, monotonic, power | 1.8 min |
| slope | as frame, 16 pixels from 0.68 nA to 215 nA in 1/6 decade steps; the slope over each half decade from 1 to 100 nA and the gain of each stage | log_slope | 1.7 min |
| offset | one frame, 16 pixels at 100 nA, five mismatch samples | offset_sigma | 0.9 to 1.0 min a sample |
| settle | a dark row just out of reset, then a row at 1 uA, the signal branch tracking | settling | 0.2 min (ss_cold) |
| loop | the buffer with 2 pF, loop broken by a Tian probe | phase_margin | under 0.01 min |
| dark | row 0 read after a full 1 ms in the dark, at 27 C and 85 C, its two slots replayed as sources with the sequencer's timing | dark_shift (stretch) | 0.4 min |
| cal | row 15 reset, read at 3.16 nA and 31.6 nA of light, then in its log low and log high slots with no light, every slot replayed as sources with the sequencer's timing | cal_ratio (0.9 to 1.1) | 0.3 to 0.4 min |
| inject | a 12-cycle linear injection into one pixel | inject_linearity (1.8 to 2.2) | 0.1 to 0.2 min |
| model | one ngspice session a corner and mismatch sample on the extracted column: characterisation, the four calibration measurements and reads of every pixel at five currents, then the real-number model fitted in Icarus, driven by the same edges and calibrated by caplux_cal through the sequencer's own frames (scripts/model_bench.py); a short run before it measures C at pd for the waits | calibrated_error, model_agreement, transition_sigma, transistor_calibrated_error, slot_check, calibration_gain | 3.6 to 3.9 min (4.1 to 5.0 at ss_cold and ff_hot) |
| sequencer | the sequencer's self-checking bench and reset test around the model in Icarus (sim/sequencer_tb.sv) | sequencer_bench | a few seconds |
| sequencer_flow | the stock OpenROAD flow on sky130hd, the output trace, then OpenSTA at each corner with and without a 5% derate | sequencer_routing, sequencer_setup, sequencer_hold, sequencer_hold_margin, sequencer_registered_outputs | 2.1 min on two cores |
| reset, sink, ratio, pair, shifter, bias | one block alone on its extracted layout, beside the bias cell (signoff/caplux_layout.toml) | the blocks' own rows above | under a second each |

CPU times are ngspice's analysis time on the extracted layout in the CI run on 413b731, with the runs sharing eight cores; the whole `.ci/run` took 18.8 minutes, and the longest single run was the model bench at ff_hot (5.0 min of CPU). The decks print records that scripts/measure.py turns into figures; tests/test_measure.py holds its known-answer tests, tests/test_rig.py those of the cal bench's slot replay, tests/test_layout.py those of the layout script, tests/test_model.py those of the model in Icarus, tests/test_model_bench.py those of the model bench's schedule, fit and calibration, tests/test_calibration.py those of caplux_cal, tests/test_characterise.py those of the characterisation scripts and tests/test_sequencer_flow.py those of the flow's output trace.

Four planted faults run in CI, and each was caught in the run on 413b731:

| fault | slip | caught by |
|---|---|---|
| tests/faults/buffer_miller_tenth.patch | the Miller capacitor entered a tenth of its size, and drawn so | phase_margin on the extracted buffer |
| tests/faults/calibration_source_short_unit.patch | the ilo mirror unit entered with l=1 in place of l=10, and drawn so; the 1:10 ratio falls to about 1.01 | calibrated_error: the mean measured log gain is 82 to 111% from the model's slope at every run, so the bench prints inf |
| tests/faults/layout_column_gap.patch | the column track left out of one gap of the slice | the column's LVS |
| tests/faults/sequencer_log_injection_short.patch | the log injection ended one cycle before SHS falls | the sequencer's bench (row sequencer_bench) |
