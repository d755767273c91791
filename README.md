# caplux

caplux is a linear-logarithmic pixel column slice in SKY130, built from the 5 V g5v0d10v5 devices for a 3.0 to 3.6 V supply over -40 to 85 C. Sixteen pixels share a column line. Each pixel integrates its photocurrent on about 35 fF for 1 ms and, once its diode has fallen far enough, hands the current to a subthreshold load, so one frame covers six decades of light (1 pA to 1 uA): linear up to a few tens of pA and logarithmic above. A delta-reset sampling pair and a unity-gain difference buffer driving 2 pF turn each pixel into a voltage that rises with light from about vdd/2 in the dark. A 1:10 calibration source can inject 3.16 nA or 31.6 nA into any pixel through the pixel's own switch, so each pixel's log gain and offset can be measured electrically. A SystemVerilog sequencer at 2 MHz drives the column through a bank of level shifters.

```
            16 pixels + dummy row                column blocks                       output
  Iph --> [MRST MLOG DPD+CPD] --MSF--MSEL--+-- col --+-- column_sink (3 uA, cascoded)
                  |                        |         +-- sampling_pair: SHS -> C_S -> PSF -- vs --+
                 MCAL --------- cal -------+         |                  SHR -> C_R -> PSF -- vr --+-- buffer -- out (2 pF)
                                 |                                                                |
                          calibration_source (1:10, MPRE holds cal)                               vref = vdd/2
  sequencer (1.8 V logic) --> 54 level shifters (bank) --> rst_n[15:0] sel_n[15:0] cal_en[15:0] park_n shs shr cal_lo cal_hi cal_pre
```

## Results

Every row below runs on the extracted layout: scripts/draw_layout.py draws each cell and the column slice, signoff extracts them (capacitance with coupling) and every bench simulates the extraction. The schematic column, with estimated wire loads, is the CI run on dd12305, before the layout. Corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, passives high), ff_hot (ff, 3.6 V, 85 C, passives low); gmin = 1e-15 in every run. A row that the specification sets elsewhere stands in signoff/pending until its part is built.

| row | limit | schematic, CI run on dd12305 | extracted layout, CI run on df6ddb7 | corner |
|---|---|---|---|---|
| function_typical: rising steps over one frame | at least 15 | 15 | 15 | tt |
| function_corners | at least 15 | 15, 15, 15 | 15, 15, 15 | tt, ss_cold, ff_hot |
| monotonic: least slope over each 0.4 decade, 1 pA to 1 uA | at least 20 mV/decade | 57.2, 45.4, 62.3 | 52.3, 41.2, 59.7 | tt, ss_cold, ff_hot |
| log_slope: each half decade, 1 nA to 100 nA | 40 to 85 mV/decade | 66.7 to 67.6 | 67.0 to 69.2 | tt |
| offset_sigma at 100 nA, 5 mismatch samples | at most 20 mV | 1.32 to 2.02 | 1.26 to 2.03 | tt |
| calibrated_error (on the model) | at most 0.1 decade | not built yet | not built yet | tt, ss_cold, ff_hot |
| settling, dark to 1 uA, to 1 mV | at most 4 us | 0.68 | 0.72 | ss_cold |
| phase_margin, difference configuration with 2 pF | at least 55 deg | 81.2, 84.3, 78.4 | 81.1, 84.0, 78.4 | tt, ss_cold, ff_hot |
| power | at most 200 uW | 141.1 | 140.7 | tt |
| model_agreement (model against transistors) | at most 10 mV | not built yet | not built yet | tt, ss_cold, ff_hot |
| sequencer_bench, sequencer_routing, sequencer_setup, sequencer_hold (RTL in Icarus, sky130hd flow) | 0 errors, 0 violations, slack at least 0 | not built yet | not built yet | the flow's slow and fast corners |
| transition_sigma (stretch, on the model) | at most 0.1 decade | not built yet | not built yet | tt, ss_cold, ff_hot |
| dark_shift (stretch), 27 C to 85 C | at most 20 mV | 212, unmet | 199, unmet | tt |
| cal_ratio (the project's own): log high less log low over 31.6 nA less 3.16 nA of light | 0.9 to 1.1 | 0.9993, 0.9996, 0.9980 | 0.9932, 0.9968, 0.9898 | tt, ss_cold, ff_hot |
| inject_linearity (the project's own): pd's fall over 4 us over its fall over 2 us of a linear injection | 1.8 to 2.2 | 2.019, 2.010, 2.024 | 2.101, 2.095, 2.106 | tt, ss_cold, ff_hot |

Row 3 (offset_sigma) asks for the schematic under mismatch. With the column drawn, the offset bench simulates the extracted column under the same mismatch, which keeps the devices' mismatch and adds the layout's parasitics; the schematic figure is the one from dd12305. The schematic cal_ratio came from four whole frames, the extracted one from the replayed slots (see Benches).

Every drawn cell passes the kit's KLayout deck, Magic's full rules and LVS (signoff/caplux_layout.toml), which also holds one short row on each block alone:

| cell | area (layout) | row on the block alone | limit | extracted layout, CI run on df6ddb7, tt / ss_cold / ff_hot |
|---|---|---|---|---|
| pixel | 16 x 12 um, 192 um2 | reset level's fall at 1 uA of light | at most 3 mV | 1.75, 1.67, 1.77 |
| calibration_source | 1418 um2 | high current over low current | 9.5 to 10.5 | 9.99, 9.99, 9.99 |
| column_sink | 739 um2 | current; compliance (ss_cold) | 2.9 to 3.1 uA; at most 0.25 V | 3.00 uA; 0.20 V |
| sampling_pair | 1436 um2 | vr less vs, one level sampled in both | within 2 mV | 0.03, 0.00, -0.14 |
| buffer | 4933 um2 | phase margin | at least 55 deg | 81.1, 84.0, 78.4 |
| level_shifter | 109 um2 | delay, rising and falling | at most 10 ns | 1.2 and 1.5, 2.1 and 2.4, 1.0 and 0.7 |
| column | 16 x 748 um, 11975 um2 | settling | at most 4 us | 0.67 to 0.72 |

Run: `.ci/run` on commit df6ddb7 in a fresh clone with an empty HOME, 2026-12-20, verdict SIGNOFF OPEN (every failure stands in signoff/pending). The crossings of the specification's ranges (ss at 3.6 V and -40 C, ff at 3.0 V and 85 C, and four more) are in doc/crossings.md.

![the drawn column, lying on its side with the pixels at the left and the buffer at the right](doc/figures/column_layout.png)

![transfer curve at tt on the extracted column, from the frame run of the CI run on df6ddb7](doc/figures/transfer_tt.png)

## Commands

| command | what it does |
|---|---|
| `make check` | the test command and all of CI: builds the sequencer's d_cosim model from source, checks the generated netlists against their scripts, runs the unit tests, runs `signoff run` on every configuration in signoff/, and prints signoff/pending |
| `make gds` | draws every cell and the column slice into build/gds/ (scripts/draw_layout.py; the GDS is never committed) |
| `make figures` | writes the layout pictures in doc/figures/ from the GDS |
| `make sim` | the frame bench at tt on the extracted column: prints the sixteen outputs and writes build/transfer_tt.png |
| `make crossings` | each block's shortest bench and one frame at the crossings of the specification's ranges, outside CI (sim/crossings.toml; results in doc/crossings.md) |

`.ci/run` checks that the tools are on the machine and calls `make check`. The project needs `signoff`, the sign-off command installed on the machine (`signoff help`); only its last line SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed stands in signoff/pending. It also needs ngspice 45 with its d_cosim library for Icarus (ivlng), Icarus Verilog, Python 3 with its standard library, a Python with the klayout module for the layout script ($PYTHON_EXE, else /opt/eda/bin/python3), and the sky130A kit under PDK_ROOT. `make sim` also installs matplotlib into build/venv for the plot.

## Blocks

| cell | ports | what it is |
|---|---|---|
| pixel | vdd vss vlog pd col cal rst_n sel_n cal_en | pfet reset (4/0.5), nfet log load MLOG (10/1), nfet follower MSF (2/1) with a pfet drain select, nfet injection switch MCAL (2/1), 8 um2 diode under a 2.5 x 2.5 um MIM (about 35 fF at pd) |
| column_sink | vdd col ibias vss | 3 uA self-biased cascode sink from a 1 uA bench current, 0.2 V compliance at ss_cold |
| calibration_source | vdd vss cal iref cal_lo cal_hi cal_pre | twelve 4/10 units in weak inversion (1 in, 1 to ilo, 10 to ihi), steering to cal or to replica loads, MPRE holding cal |
| sampling_pair | vdd vss col shs shs_n shr shr_n ibias vs vr | two transmission gates, two 0.5 pF MIMs (6.3 x 38.63 um, so that both fit the slice), two 20/0.5 pfet followers in their own wells at 6 uA |
| buffer | vdd vss vs vr vref ibias out | two-stage Miller amplifier (22 uA, 1.15 pF Miller MIM of 14 x 41.2 um) with four 200 kOhm res_high_po resistors 0.69 um wide: out = vref + vr - vs; drawn as buffer_amplifier and buffer_network |
| level_shifter | vdd vddl vss in out out_n | cross-coupled pfets over nfet pull-downs, input inverter on the 1.8 V logic supply |

cells/column.spice (written by scripts/make_column.py) joins the sixteen pixels, the dummy row and the column blocks, and takes its control lines at vdd level. The 54 level shifters sit in a bank of their own (cells/shifter_bank.spice, from the same script) that every bench places between the sequencer and the column, because in an array the row lines and column controls are shared and their shifters belong to the periphery. doc/architecture.md describes the design, the sequencer's slot timing, the budgets and the layout; doc/design_review.rst keeps the design reviews, doc/crossings.md the crossings and doc/failures.md the failures met.

## Benches

| bench | what it runs | rows | CPU a run (tt) |
|---|---|---|---|
| frame | the column with the sequencer in d_cosim, 16 pixels from 1 pA to 1 uA in 0.4 decade steps, a priming frame and a read frame | function_typical, function_corners, monotonic, power | 2.4 min |
| slope | as frame, 16 pixels from 0.68 nA to 215 nA in 1/6 decade steps; the slope over each half decade from 1 to 100 nA and the gain of each stage | log_slope | 2.6 min |
| offset | one frame, 16 pixels at 100 nA, five mismatch samples | offset_sigma | 1.2 to 1.4 min a sample |
| settle | a dark row just out of reset, then a row at 1 uA, the signal branch tracking | settling | 0.3 min (ss_cold) |
| loop | the buffer with 2 pF, loop broken by a Tian probe | phase_margin | under 0.01 min |
| dark | row 0 read after a full 1 ms in the dark, at 27 C and 85 C, its two slots replayed as sources with the sequencer's timing | dark_shift (stretch) | 0.8 min |
| cal | row 15 reset, read at 3.16 nA and 31.6 nA of light, then in its log low and log high slots with no light, every slot replayed as sources with the sequencer's timing | cal_ratio (0.9 to 1.1) | 0.4 min |
| inject | a 12-cycle linear injection into one pixel | inject_linearity (1.8 to 2.2) | 0.2 min |
| reset, sink, ratio, pair, shifter | one block alone on its extracted layout (signoff/caplux_layout.toml) | the blocks' own rows above | under a second each |

CPU times are ngspice's analysis time on the extracted layout in the CI run named above, with the runs sharing eight cores; the whole `.ci/run` took 3.7 minutes, and the longest single run was the frame bench at ss_cold (2.9 min). The decks print records that scripts/measure.py turns into figures; tests/test_measure.py holds its known-answer tests, tests/test_rig.py those of the cal bench's slot replay and tests/test_layout.py those of the layout script. Two planted faults run in CI: tests/faults/buffer_miller_tenth.patch (a Miller capacitor a tenth of its size, drawn as such) must fail phase_margin on the extracted buffer, and tests/faults/layout_column_gap.patch (the column track left out of one gap of the slice) must fail the column's LVS.
