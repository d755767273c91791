# caplux column slice datasheet

caplux is one column of a linear-logarithmic image sensor in SKY130, built from the 5 V g5v0d10v5 devices. Sixteen pixels share a column line, and each integrates its photocurrent on about 62 fF for 1 ms. A dim pixel discharges linearly, and a bright one hands its current to a subthreshold load and settles at a level that falls with the logarithm of the light, so one frame reads six decades, from 1 pA to 1 uA. A delta-reset sampling pair and a unity-gain difference buffer turn each pixel into a voltage on 2 pF that rises with light from about vdd/2 in the dark. A 1:10 calibration source injects 3.16 nA or 31.6 nA into any pixel through the pixel's own switch, so each pixel's gains and offsets can be measured electrically and removed with the caplux_cal library.

The slice is drawn at the column pitch, 16 um wide and 819.7 um tall, under a met5 light shield that is open over the sixteen photodiodes only, so that slices abut side by side into a column-parallel array. Each pixel is 16 x 16 um with its photodiode centred, so the openings of an array sit on a square grid, and vss, vdd and vlog cross every slice edge on straps that abutment joins. The row lines cross the slice on met3 and the column controls on met1, edge to edge; their level shifters belong to the array's periphery (the level_shifter cell, 10.8 x 10.1 um, one for each line).

![the drawn column slice, lying on its side with the pixels at the left and the buffer at the right](figures/column_layout.png)

## Pins

| pin | direction | what it is |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| vlog | input | gate of every pixel's log load; tie to vdd |
| vref | input | the buffer's reference, vdd/2; out sits about 40 to 55 mV below it in the dark at tt |
| bias_sink | input | gate line from the bias cell, whose master takes 1 uA into the pin from vdd; the column sink mirrors it to 3 uA |
| bias_sample | input | gate line from the bias cell, whose master gives 1 uA out of the pin to vss; the sampling pair mirrors it to 6 uA in each follower |
| bias_buffer | input | gate line from the bias cell, whose master takes 2 uA into the pin from vdd; the buffer draws about 20 uA more |
| bias_cal | input | gate line from the bias cell, whose master takes 3.16 nA into the pin from vdd; the calibration source gives 1 and 10 times this |
| out | output | the buffered pixel voltage, out = vref + vr - vs, specified with 2 pF |
| pd0 to pd15 | analog | each pixel's photodiode node (the benches put the photocurrent here) |
| rst_n0 to rst_n15 | input, vdd level | reset of row i, active low |
| sel0 to sel15 | input, vdd level | select of row i, active high (the native nfet in the follower's source) |
| cal_en0 to cal_en15 | input, vdd level | injection switch of row i, active high |
| park | input, vdd level | select of the bottom dummy row, high whenever no row is selected and while the sequencer is in reset |
| shs, shs_n, shr, shr_n | input, vdd level | signal and reset sampling switches, both phases |
| cal_lo, cal_hi | input, vdd level | steer the low or high calibration current onto the cal line |
| cal_pre | input, vdd level | MPRE, which holds the cal line while no pixel injects |

The periphery's level shifters give sel0 to sel15 and park from their complementary outputs, so the sequencer's sel_n and park_n stay active low.

## Operating conditions

| quantity | range |
|---|---|
| vdd | 3.0 to 3.6 V |
| temperature | -40 to 85 C |
| sequencer logic | 1.8 V standard cells (sky130hd), 2 MHz; the level shifters take 1.64 to 1.96 V logic |
| photocurrent | 1 pA to 1 uA a pixel |
| integration | 1 ms (2000 cycles) |
| load on out | 2 pF |

## Sequencer

rtl/sequencer.sv reads one row in each slot of 126 cycles at 2 MHz, so a frame is 2016 cycles (1.008 ms), and in image mode a row integrates for exactly 2000 cycles from the release of its reset to the end of its next signal sample. Its reset input is asserted at once and released through a two-flip-flop synchroniser, so the third clock edge after the release starts the first frame at row 0. While reset is asserted, park_n is low, so the dummy row holds the column at its reset level: left to fall towards 0 V, the column would turn on every pixel's native select. The mode is taken at the first cycle of each frame, and codes 5 to 7 read as image. The first frame after reset primes the pixels and is discarded, and so is the frame that ends a run of calibration frames (see Calibration). valid is high, and row gives the row, while out holds that row's value.

| mode | code | slot |
|---|---|---|
| image | 0 | select and SHS at cycle 0, SHS falls at 10, reset and SHR at 11, SHR falls at 21, reset released at 26, deselect at 27, valid 27 to 125 |
| log low, log high | 1, 2 | reset and cal_en from cycle 0, cal_pre low from 2, reset released at 4 so the injection starts, the image read from cycle 84, SHS falls at 94, cal_en falls at 95, cal_pre returns at 96, valid 111 to 125 |
| linear 4, linear 12 | 3, 4 | as the log modes, with cal_en falling 4 or 12 cycles after the release and cal_pre returning a cycle later, the image read from cycle 20, valid 47 to 125 |

In the log modes the signal is sampled a cycle before the injection stops, and after every injection MPRE takes the cal line back a cycle after the pixel's switch has opened, so the level shifters' skew never decides which moves first.

## Calibration

Each pixel is calibrated from four measurements, all taken with the column in the dark, so that the calibration source gives the only current (a pixel under light reads its light as well as the injection). caplux_cal, a small Python package with no dependencies, turns them into each pixel's parameters and corrects later reads to photocurrent. It installs with pip from a clone of the repository (`pip install .`), which gives the command caplux-cal; `python3 -m caplux_cal` runs the same code without installing it.

```
caplux-cal extract measurements.csv parameters.csv
caplux-cal correct parameters.csv reads.csv corrected.csv
```

| measurement | mode (code) | what it gives |
|---|---|---|
| dark | image (0) | the dark level of an image read |
| linear_4, linear_12 | linear 4 (3), linear 12 (4) | the conversion gain, from their difference, so the charge that the switches share cancels, and the linear zero |
| log_low, log_high | log low (1), log high (2) | the log gain and offset, from the 3.16 nA and 31.6 nA injections |

Every read carries the column's read noise, about 0.4 mV rms at out (see For the array designer, Noise), so each measurement is taken in N frames and caplux_cal averages them. We recommend N = 8. The sequence is then the first frame after reset (discarded), N dark frames, N linear 4 frames, a discarded frame, N linear 12 frames, a discarded frame, N log low frames, a discarded frame, N log high frames and a discarded frame, 5N + 5 frames in all (45 frames, 45.4 ms, for N = 8). Frames of one calibration mode follow each other with no discarded frame between them, because every calibration slot resets its row before it injects and reads it. A discarded frame gives every pixel a full 1 ms integration again after the shortened one of a calibration frame. Each measurement is the value of out while valid is high for that pixel's row.

The calibrated error falls with N until the noise of the one frame of the read being corrected sets it. The table gives the largest deviation of a calibrated pixel from the column mean, 1 nA to 100 nA, with the read noise of the corner's estimate on every read, on the model and on the same calibration of the extracted column's own reads. Each read that is corrected is one frame, as in an image. Each entry is the range over the two mismatch samples of the model bench at that corner in the CI run on 0c2bcab, which prints the table:

| frames of each measurement (N) | 1 | 2 | 4 | 8 | 16 |
|---|---|---|---|---|---|
| tt, model (read noise 401 and 402 uV) | 0.021 to 0.029 | 0.018 | 0.016 to 0.020 | 0.018 | 0.017 to 0.019 |
| tt, extracted column | 0.019 to 0.028 | 0.018 to 0.020 | 0.016 to 0.021 | 0.017 to 0.021 | 0.016 to 0.017 |
| ss_cold, model (367 and 369 uV) | 0.019 to 0.032 | 0.023 to 0.028 | 0.017 to 0.024 | 0.015 to 0.017 | 0.017 to 0.019 |
| ss_cold, extracted column | 0.029 to 0.043 | 0.019 to 0.025 | 0.019 to 0.025 | 0.019 | 0.017 to 0.018 |
| ff_hot, model (413 and 417 uV) | 0.022 to 0.026 | 0.017 to 0.019 | 0.014 to 0.017 | 0.012 to 0.017 | 0.013 to 0.018 |
| ff_hot, extracted column | 0.018 to 0.025 | 0.016 to 0.017 | 0.015 to 0.017 | 0.014 to 0.017 | 0.012 to 0.017 |

All figures are in decades, against the specification's 0.1. One frame of each measurement leaves up to 0.032 decade on the model and 0.043 on the extracted column's reads, both at ss_cold. From N = 8 on, the figure no longer falls with N: it lies between 0.012 and 0.021 decade at N = 8 and 16 at every corner, about what the one read being corrected gives alone (0.37 to 0.42 mV rms is 0.005 to 0.007 decade at each corner's log slope, and the worst of the 80 reads lies near 2.7 times that). With silent reads the calibration of the extracted column's own reads leaves 0.0008 to 0.0010 decade at tt and 0.006 to 0.007 at ss_cold (model bench runs on 9634475), so the read noise now sets the figure at every corner. N = 8 leaves the worst corner (0.021 decade) nearly five times inside the limit and costs 45 ms, and it is what the rows calibrated_error and transistor_calibrated_error judge.

Every file is CSV with a header line, and lines that begin with # may come before the header. Pixels are numbered 0 to 15. A measurement file of N frames states N and the read noise against which its frames are judged, in two lines before its header, and gives each frame of a pixel its own line:

```
frames,8
read_noise,4.0109e-04
pixel,frame,dark,linear_4,linear_12,log_low,log_high
0,0,1.625251192e+00,1.757095759e+00,1.911026275e+00,2.461043815e+00,2.528347012e+00
0,1,1.624539352e+00,1.756686564e+00,1.910835147e+00,2.460037822e+00,2.527683347e+00
...
```

A file of one frame may leave out both lines and the frame column, as in the first release of caplux_cal.

| file | line or column | unit |
|---|---|---|
| measurements | frames,N: the frames of each measurement, before the header (needed with the frame column) | |
| | read_noise,V: the read noise at out, rms, before the header (needed for N of 2 or more) | V |
| | pixel; frame, 0 to N - 1 (left out with one frame); dark, linear_4, linear_12, log_low, log_high | volts at out |
| parameters | pixel | |
| | v0, the linear zero (out with no injected charge) | V |
| | k, the conversion gain | V/C |
| | idark, the dark current | A |
| | log_gain | V/decade |
| | log_offset, out on the log branch at 1 A | V |
| | integration | s |
| reads | pixel; label, any text that names the read; volts | V |
| corrected | pixel; label; volts; log10_amps, the photocurrent | V; log10 of A |

The linear reads carry charge that the dark frame does not: the charge that the pixel's injection switch leaves on pd when it opens (1 to 2 fC), and, because a calibration slot resets its row while it is not selected, about 1.3 fC that the follower's source returns to pd when the row is selected for its read. The idark that the extraction gives is therefore the dark current less that charge over the integration, and where the true dark current is small it sits below zero (-4.55 to -4.79 pA at tt and -3.32 to -6.79 pA at ss_cold in the shipped files, against the check's floor of -10 pA; +20.9 to +21.4 pA at ff_hot, where the diode's leakage at 85 C is larger than the charge). An image read carries neither charge, and its correction uses only the dark level, k and the log branch, so they do not enter it.

A read at or below the pixel's dark level is corrected to the floor, log10_amps = -16 (1e-16 A), well below the 1 pA that the column resolves, and the summary line counts such reads. Every input is checked against what a caplux column can give, and a file that fails a check is refused with a message that names it, before anything is written:

| check | range |
|---|---|
| every read and measurement | 0 to 3.6 V (a file in mV fails here) |
| frames | a whole number of 1 or more, and every pixel has frames 0 to N - 1 once each |
| read_noise | 1 uV to 10 mV (a figure in mV fails here) |
| each frame of a measurement | within 6 times read_noise of the median of the pixel's frames of that measurement; the message names the pixel, the measurement and the frame |
| conversion gain | 1 to 100 mV/fC |
| log gain | 20 to 150 mV/decade (log reads 1 mV apart give 1 mV/decade) |
| dark current | -10 to 50 pA at 1 ms (the same charge at another integration); a dark frame taken under light fails |
| each pixel's conversion gain and log gain | within 25% of the column median |
| a read | at most 0.2 V below the pixel's dark level, and at most the response at 1 mA |
| the output file | must not name an input, by any path or link |

The nominal 3.16 nA, the ratio of 10, the 0.5 us cycle, the injection lengths of 4 and 12 cycles and the 1 ms integration are the defaults (--i-lo-na, --ratio, --cycle-us, --short-cycles, --long-cycles, --integration-us).

doc/calibration/ holds one measurement file of 8 frames and the parameters extracted from it for each corner, from the model bench on the extracted column, each frame with its own read noise (first mismatch sample of each corner in the CI run on 0c2bcab, written by `make calibration-files`). For example, `caplux-cal extract doc/calibration/measurements_tt.csv parameters.csv` gives the parameters in doc/calibration/parameters_tt.csv.

## Results

Figures are output-referred with 1 ms integration, on the extracted column (capacitance with coupling) or on the model fitted to it in the same ngspice session. The CI run on 0c2bcab has the pixel for an array: 16 x 16 um, a 39 um2 photodiode centred and open to light, the row select a native nfet in the follower's source, and the met5 shield over every outline. The CI run on e1a1592 had the 16 x 12 um pixel with a 20 um2 photodiode and a pfet select in the follower's drain, and the run on 413b731 an 8 um2 photodiode under the pixel's MIM. The schematic column, with estimated wire loads, is the CI run on dd12305, before the layout.

| row | limit | schematic (dd12305) | extracted (413b731) | extracted (e1a1592) | extracted (0c2bcab) | model (0c2bcab) | corner |
|---|---|---|---|---|---|---|---|
| rising steps over one frame of 16 pixels, 1 pA to 1 uA | at least 15 | 15, 15, 15 | 15, 15, 15 | 15, 15, 15 | 15, 15, 15 | | tt, ss_cold, ff_hot |
| 1. least slope over each 0.4 decade, 1 pA to 1 uA | at least 20 mV/decade | 57.2, 45.4, 62.3 | 52.3, 41.2, 59.7 | 51.3, 40.0, 57.9 | 43.4, 38.8, 48.9 | | tt, ss_cold, ff_hot |
| 2. log slope of each half decade, 1 nA to 100 nA | 40 to 85 mV/decade | 66.7 to 67.6 | 67.0 to 69.2 | 65.1 to 69.1 | 63.1 to 68.3 | | tt |
| 3. pixel-to-pixel sigma at 100 nA before calibration, 5 mismatch samples | at most 20 mV | 1.32 to 2.02 | 1.26 to 2.03 | 1.33 to 2.08 | 1.27 to 1.75 | | tt |
| 4. deviation of a calibrated pixel from the column mean, 1 nA to 100 nA | at most 0.1 decade | | | | 0.0168 to 0.0209, 0.0187, 0.0144 to 0.0173 (the same calibration on the transistors' own reads) | 0.0177, 0.0146 to 0.0172, 0.0120 to 0.0172 | tt, ss_cold, ff_hot |
| 5. settling to 1 mV after row select, dark to 1 uA | at most 4 us | 0.68 | 0.72 | 0.75 | 0.74 | | ss_cold |
| 6. buffer phase margin with 2 pF | at least 55 deg | 81.2, 84.3, 78.4 | 81.1, 84.0, 78.4 | 81.3, 84.2, 78.7 | 81.3, 84.2, 78.7 | | tt, ss_cold, ff_hot |
| 7. column power, with the 16 pixels from 1 pA to 1 uA | at most 200 uW | 141.1 | 140.7 | 140.5 | 140.5 | | tt |
| model against the transistors, 1 nA to 100 nA | at most 10 mV | | | | | 1.78 to 1.82, 1.27 to 2.31, 4.79 to 4.82 | tt, ss_cold, ff_hot |
| transition sigma across pixels (stretch) | at most 0.1 decade | | | | | 0.0011, 0.0009, 0.0045 | tt, ss_cold, ff_hot |
| dark output shift, 27 C to 85 C (stretch) | at most 20 mV | 212, unmet | 199, unmet | 276, unmet | 332, unmet | | tt |
| sequencer bench and reset test | 0 errors | | 0 | 0 | 0 (RTL in Icarus) | | RTL |
| sequencer on sky130hd: route violations, setup and hold slack with a 5% derate, outputs not straight from a flip-flop | 0; at least 0 ns; 0 | | 0; 394.08 and 0.075 ns | 0; 394.06 and 0.120 ns; 0 of 59 | 0; 393.93 and 0.131 ns; 0 of 59 | | slow and fast Liberty corners |
| a pixel at 100 pA and at 158 pA among rows at 1 uA less among dark rows (row crosstalk bench) | at most 1 mV | | | | 0.002, 0.155 (null row 0.001, 0.045) | | tt |
| the middle column of three, its dark pixel with the neighbours' pixels of the same row dark and at 1 uA | at most 1 mV | | | 0.107, 0.031, 0.112 | 0.301, 0.200, 0.186 (drawn three-column array, CI run on 7d8e662) | | tt, ss_cold, ff_hot |

Two mismatch samples give each model figure at each corner. Row 4 was judged on the model's silent reads up to the run on e1a1592 (0.00001 to 0.00011 decade), where the calibration took the model back to its own equations. It is now judged with the read noise of each corner's .noise estimate on every read, and with 8 frames of each calibration measurement averaged (see Calibration), so what it shows is what a calibration of that length leaves. What is left of row 4 on silicon is that noise, the model's error against the transistors (at most 4.8 mV, about 0.07 decade at 68 mV/decade) and what the calibration of the transistors' own reads shows (at most 0.021 decade with read noise). The dark shift is a stretch row and is unmet.

| block | area (drawn) |
|---|---|
| pixel | 16 x 16 um, 256 um2 |
| calibration_source | 16 x 91.1 um, 1458 um2 |
| column_sink | 16 x 46.2 um, 739 um2 |
| sampling_pair | 16 x 74.1 um, 1185 um2 |
| buffer | 16 x 308.3 um, 4933 um2 |
| column slice | 16 x 819.7 um, 13114 um2 |
| bias cell (periphery, one an array) | 14 x 819.7 um, 11475 um2 |
| level_shifter (periphery, one a line) | 10.8 x 10.1 um, 109 um2 |

## Pixel

Each pixel is 16 x 16 um, with its photodiode at the centre and every other device around it, so an array samples the image on a square 16 um grid. The photodiode is the n+ to p-substrate junction of a diode_pw2nd_05v5, 6.25 x 6.25 um (39.06 um2), with nothing over it but one contact at its top edge: 39.01 um2 is open to light, a fill factor of 15.2% (`make gds`). The met5 shield's opening equals the junction. Its edge lies about 5.05 um above the silicon, the height of met5 over the diffusion in the kit's layer stack, so light up to a few degrees off the normal lands wholly on the junction, and at 10 and 20 degrees about 14% and 29% of the opening's width is shaded at one edge (5.05 um times the tangent of the angle, over 6.25 um). No n+ diffusion of another node lies within 3 um of the opening (cal 3.22 um, the follower's source 3.58 um, col 4.62 um, a neighbouring pixel's pd 5.03 um), so light that lands beside the junction reaches only the pixel's own pd and vdd's diffusions there. The angle response and the optical crosstalk are estimates from the drawing, not simulations: every bench injects the photocurrent at pd.

The row select is the kit's native 5 V nfet (nfet_05v0_nvt, 1/0.9) in the follower's source, so an unselected pixel's follower has no path to the column, and a bright row's column swing no longer reaches the channels of darker unselected pixels (see For the array designer, Crosstalk between rows). With its gate at 0 V an unselected select passes at most 0.17 pA (ff_hot) with the column at its lowest, while a selected pixel at 1 uA holds the column at 0.43 V or more against the sink's 0.25 V compliance (select bench, CI run on 0c2bcab).

| at pd, one extracted pixel (pixel_diode bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| capacitance, 0.1 to 0.6 V below vdd | 62.3 fF | 70.1 fF | |
| dark current at 85 C, tt and 3.3 V | 28.1 pA | | |

The dark current at 85 C discharges a dark pd by about 0.46 V in 1 ms, so the dark output shifts by 332 mV from 27 C to 85 C at tt (dark bench, CI run on 0c2bcab), against 20 mV in the stretch row. pd couples to col by 0.27 fF in the extraction. The architecture document (section Pixel) gives the choice of the junction's size from a table of five drawn candidates.

Every row of the section Results from the CI run on 0c2bcab was taken on this pixel.

## Curves

The transfer curve over six decades at the three corners (frame bench, extracted column; the runs of the characterisation document on commit abd5483, equal in every figure to the CI run on 0c2bcab). The output bends from the linear into the log range between 63 and 100 pA at tt.

![transfer curve at tt, ss_cold and ff_hot](figures/transfer_corners.png)

The log slope from 1 nA to 100 nA follows absolute temperature, 52.7, 66.7 and 78.2 mV/decade at -40, 27 and 85 C (slope bench at tt, commit abd5483). The specification holds it to 40 to 85 mV/decade at 27 C only; at 85 C the steepest half decade is 4.8 mV/decade below the ceiling.

![log slope against temperature](figures/log_slope_temperature.png)

The real-number model against the extracted column at tt, 16 pixels at five currents (model bench, CI run on 0c2bcab). The model is fitted to reads at 1.78 nA and 56.2 nA and interpolates between them; 1 nA and 100 nA lie a quarter decade outside that span.

![model against transistors](figures/model_agreement.png)

The calibrated error per pixel at the three corners, on the model (the specification's row 4) and on the transistors' own reads with the same calibration, with read noise on every read and 8 frames of each measurement averaged (model bench, CI run on 0c2bcab, first mismatch sample at each corner).

![calibrated error per pixel](figures/calibrated_error.png)

Settling after row select at ss_cold, a dark row followed by a row at 1 uA: 0.74 us to 1 mV (settle bench, commit abd5483).

![settling step at ss_cold](figures/settling_ss_cold.png)

The buffer's loop gain at tt with 2 pF: 71.4 dB at low frequency, unity at 2.49 MHz, 81.3 degrees of phase margin (loop bench, Tian probe, commit abd5483).

![loop gain and phase at tt](figures/loop_gain_tt.png)

## For the array designer

**Crosstalk between rows.** With the select in the follower's source, a bright row's read no longer reaches the darker unselected pixels: their followers are cut off from the column by their own selects. On the drain-selected pixel of the earlier slice, a row at 1 uA pulled the column to about 0.8 V while it was read, below the level that an unselected follower with a higher gate held, so that follower kept a channel to the column and coupled the swing into its pd. On the extracted column, with test pixels swept over the bend in steps of 0.2 decade among rows that were all dark and then all at 1 uA (make crosstalk at a charge tolerance of 10 aC and a relative tolerance of 1e-4; every point is in the characterisation document, section Crosstalk between rows):

| corner | worst point, drain select (703c3ec) | worst point, source select (0c2bcab) | source select, 10 pA to 1.58 nA |
|---|---|---|---|
| tt | -7.88 mV at 63 pA; -0.071 decade at 100 pA | -0.21 mV at 631 pA; -0.0039 decade | -0.21 to +0.05 mV |
| ss_cold | -3.90 mV at 63 pA; -0.031 decade at 158 pA | -0.20 mV at 398 pA; -0.0049 decade | -0.20 to +0.05 mV |
| ff_hot | -10.89 mV at 25 pA; -0.117 decade at 63 pA | -0.15 mV at 10 pA; -0.0015 decade at 398 pA | -0.15 to -0.04 mV |

A pixel now moves by at most 0.21 mV, 0.005 decade, whatever the rows around it hold. The CI row crosstalk bench holds two pixels just above the bend at tt (100 and 158 pA) to 1 mV, with a null row that shows the solver holding a floating pd to 0.1 mV (rows row_crosstalk_first, row_crosstalk_second and row_crosstalk_null: 0.002, 0.155 and at most 0.045 mV, CI run on 0c2bcab).

**Biases across the array.** The bias cell (14 x 819.7 um) sits at the array's left edge and holds the four masters, one unit of their slaves each. Each master drives a gate line on met1 that crosses every slice from edge to edge, so an array of any width takes four bias currents: 1 uA into bias_sink, 1 uA out of bias_sample, 2 uA into bias_buffer and 3.16 nA into bias_cal, from sources on vdd. The calibration line runs in weak inversion and settles with a time constant of about 50 us with one slice and about 85 us with three (its MIM in the bias cell and twelve mirror gates a slice), so allow a few hundred us after power-up, and more for a wide array, before the first calibration frame. One slice's low calibration current reads 1.016 to 1.024 times the reference (row bias_cal_copy, CI run on 0c2bcab); the column-to-column spread of the calibration currents, about 1%, is common to every pixel of a column.

**Columns side by side.** The three-column array (bias cell and three slices, abutted, no other wiring) passes both DRC decks and LVS with no name joined: every pixel carries vss, vdd and vlog on met4 straps from edge to edge, and the bias cell meets the vss and vdd straps on its rails, so the array's supplies are one net each by abutment. The row lines reach column 0 from the array's left edge on met3 over the bias cell, drawn by the periphery that drives them. Its middle column's dark pixel moves by 0.301, 0.200 and 0.186 mV at tt, ss_cold and ff_hot when the pixels of the same row in both neighbouring columns go from dark to 1 uA (row array_crosstalk, at most 1 mV, one row slot each, CI run on 7d8e662). The bench tightens ngspice's charge tolerance for it, because a dark pd just out of reset is a floating node whose level drifts with the time steps at the default, and it reads the same pixel twice with its neighbours dark as a null row: 0.003 to 0.011 mV at the three corners.

**Light.** A vss plate on met5 covers the whole outline of every cell, the bias cell's strip beside the pixels included, and is open over the photodiodes alone: 625 um2 of opening in the column, none in the bias cell and 1875 um2 in the three-column array, all of it over junctions, with no diffusion outside the photodiodes uncovered by metal (`make gds`). Both dummy rows have their photodiode under the plate, so the top one can serve as a black reference row. The angle response and the optical crosstalk into neighbouring nodes are estimates from the drawing (see Pixel), not simulations.

**Dark level against temperature.** The dark output after 1 ms at tt and 3.3 V (make dark-temperature, commit abd5483) is 1.607, 1.614, 1.611, 1.637 and 1.943 V at -40, 0, 27, 55 and 85 C. It stays within 31 mV up to 55 C; above that the diode's leakage takes over. In an array the dark level of each column should be taken from dark rows or a dark frame at the operating temperature, as the calibration does.

**Noise (an estimate).** ngspice has no periodic noise analysis and its devices are silent in transient, so the read noise is an estimate from .noise in three static states (the signal sample, the reset sample, and the followers and buffer with both switches open), with kT/C of each 0.5 pF hold capacitor added by hand (make noise). At tt it is about 0.4 mV rms at out, 0.0069 decade at 1 nA and 0.0058 decade at 100 nA (1.3 to 1.6% of the photocurrent, noise and slope runs on abd5483; the characterisation document, section Noise). The followers and the buffer give the largest part (314 uV), most of it the buffer's four 200 kOhm resistors. In the linear range the reset kT/C at pd adds about 190 uV at out with 62 fF at pd. The model bench makes the same estimate at every corner, 401 to 402 uV at tt, 367 to 369 uV at ss_cold and 413 to 417 uV at ff_hot (CI run on 0c2bcab), and its calibration runs with it on every read, so the calibration averages 8 frames of each measurement (see Calibration).

**Temperature and calibration.** The log branch's level moves with temperature and with vref, and so does its gain (about 0.3% per kelvin), so the photocurrent that caplux_cal gives holds at the temperature and supply of its calibration. Calibrate at the operating temperature and supply.

**Power.** 140.5 uW at tt and 3.3 V with the 16 pixels from 1 pA to 1 uA (frame bench, CI run on 0c2bcab), and 126.4 uW at ss_cold and 156.8 uW at ff_hot with the same pixels. Each figure is the whole slice with the bias cell and its four bias currents from vdd, vref at vdd/2, 2 pF on out, and the bench's bank of 54 level shifters on vdd and vddl, which an array shares among its columns; the sequencer is not included. A brighter scene draws more, because every lit pixel's photocurrent comes from vdd.

**What the model leaves out.** The model is within 4.8 mV of the transistors from 1 nA to 100 nA at every corner (CI run on 0c2bcab). Its linear-range reads (the dark frame and the two linear injections) are 41 to 93 mV off (the largest error of each model bench run, CI run on 0c2bcab), because it leaves out the charge that MCAL returns to pd when it opens, the charge that the follower's source returns to pd at selection, and the follower's gain near the reset level; the calibration takes these out of a real column, since it measures them. Its read noise is independent from read to read at the rms of the log-range estimate. It carries no noise below about 1 kHz, which would be shared by neighbouring frames and would not average away over N frames, and no reset kT/C at pd, which a linear-range read also carries (about 0.2 mV at out) and which does not reach reads from 1 nA up.
