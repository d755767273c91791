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

Figures are output-referred with 1 ms integration, from the CI run on e1a1592, on the extracted column (capacitance with coupling) or on the model fitted to it in the same ngspice session. That column has its photodiode open to light, the met5 shield and its biases from the bias cell. The schematic column is the CI run on dd12305, before the layout.

| row | limit | schematic (dd12305) | extracted (e1a1592) | model (e1a1592) | corner |
|---|---|---|---|---|---|
| rising steps over one frame of 16 pixels, 1 pA to 1 uA | at least 15 | 15, 15, 15 | 15, 15, 15 | | tt, ss_cold, ff_hot |
| least slope over each 0.4 decade, 1 pA to 1 uA | at least 20 mV/decade | 57.2, 45.4, 62.3 | 51.3, 40.0, 57.9 | | tt, ss_cold, ff_hot |
| log slope of each half decade, 1 nA to 100 nA | 40 to 85 mV/decade | 66.7 to 67.6 | 65.1 to 69.1 | | tt |
| pixel-to-pixel sigma at 100 nA before calibration, 5 mismatch samples | at most 20 mV | 1.32 to 2.02 | 1.33 to 2.08 | | tt |
| deviation of a calibrated pixel from the column mean, 1 nA to 100 nA, with read noise and 8 frames of each measurement (model bench runs on 3abacba) | at most 0.1 decade | | 0.0172 to 0.0212, 0.0235 to 0.0391, 0.0136 to 0.0158 (the same calibration on the transistors' own reads) | 0.0170 to 0.0171, 0.0141 to 0.0164, 0.0116 to 0.0166 | tt, ss_cold, ff_hot |
| settling to 1 mV after row select, dark to 1 uA | at most 4 us | 0.68 | 0.75 | | ss_cold |
| buffer phase margin with 2 pF | at least 55 deg | 81.2, 84.3, 78.4 | 81.3, 84.2, 78.7 | | tt, ss_cold, ff_hot |
| column power | at most 200 uW | 141.1 | 140.5 | | tt |
| model against the transistors, 1 nA to 100 nA | at most 10 mV | | | 1.5 to 1.6, 1.9 to 2.7, 4.7 to 4.9 | tt, ss_cold, ff_hot |
| transition sigma across pixels (stretch) | at most 0.1 decade | | | 0.0009 to 0.0016, 0.0009 to 0.0015, 0.0034 to 0.0045 | tt, ss_cold, ff_hot |
| dark output shift, 27 C to 85 C (stretch) | at most 20 mV | 212, unmet | 276, unmet | | tt |
| sequencer bench and reset test | 0 errors | | 0 (RTL in Icarus) | | RTL |
| sequencer on sky130hd: route violations, setup and hold slack with a 5% derate, outputs not straight from a flip-flop | 0; at least 0 ns; 0 | | 0; 394.06 and 0.120 ns (after place and route); 0 of 59 | | slow and fast Liberty corners |
| the middle column of three, its dark pixel with the neighbours' pixels of the same row dark and at 1 uA | at most 1 mV | | 0.107, 0.031, 0.112 (drawn three-column array) | | tt, ss_cold, ff_hot |

Two mismatch samples give each model figure at each corner. Row 4 is judged with the read noise of each corner's .noise estimate on every read, and with 8 frames of each calibration measurement averaged (see Calibration). With silent reads the calibration took the model back to its own equations within 0.00011 decade (CI run on e1a1592), so what row 4 shows now is the read noise. What is left of row 4 on silicon is that noise, the model's error against the transistors (at most 4.9 mV, about 0.07 decade at 68 mV/decade) and what the calibration of the transistors' own reads shows (at most 0.039 decade with read noise and 0.044 decade with silent reads, both at ss_cold). The dark shift is a stretch row and is unmet.

| block | area (drawn) |
|---|---|
| pixel | 16 x 12 um, 192 um2 |
| calibration_source | 16 x 91.1 um, 1458 um2 |
| column_sink | 16 x 46.2 um, 739 um2 |
| sampling_pair | 16 x 74.1 um, 1185 um2 |
| buffer | 16 x 308.3 um, 4933 um2 |
| column slice | 16 x 747.7 um, 11962 um2 |
| bias cell (periphery, one an array) | 14 x 528.7 um, 7401 um2 |
| level_shifter (periphery, one a line) | 10.8 x 10.1 um, 109 um2 |

## Pixel

Each pixel is 16 x 12 um. Its photodiode is the n+ to p-substrate junction of a diode_pw2nd_05v5, 4.6 x 4.35 um (20.01 um2), with nothing over it but one contact at its top edge: 19.96 um2 is open to light, a fill factor of 10.4% (`make gds`). The junction keeps at least 0.8 um from every edge of the pixel, so a light shield on met5 can open exactly over each junction with the 1.6 um of met5 that its rules need between openings.

| at pd, one extracted pixel (pixel_diode bench, commit 9188d23) | tt | ss_cold | ff_hot |
|---|---|---|---|
| capacitance, 0.1 to 0.6 V below vdd | 52.2 fF | 56.8 fF | 46.2 fF |
| dark current at the reset level | 0.07 pA | 0.02 pA | 17.0 pA |
| dark current at 85 C, tt and 3.3 V | 17.1 pA | | |

The dark current at 85 C discharges a dark pd by about 0.39 V in 1 ms, so the dark output shifts by 276 mV from 27 C to 85 C at tt (dark bench, CI run on e1a1592), against 20 mV in the stretch row. The architecture document (section Pixel) gives the choice of the junction's size.

Every row of the section Results was taken on this pixel.

## Curves

The transfer curve over six decades at the three corners (frame bench, extracted column; the runs of doc/characterisation.md on the circuit of 00a9fb7, equal in every figure to the CI run). The output bends from the linear into the log range near 40 pA at tt.

![transfer curve at tt, ss_cold and ff_hot](figures/transfer_corners.png)

The log slope from 1 nA to 100 nA follows absolute temperature, 53.8, 68.4 and 80.5 mV/decade at -40, 27 and 85 C (slope bench at tt). The specification holds it to 40 to 85 mV/decade at 27 C only; at 85 C the steepest half decade is 3.3 mV/decade below the ceiling.

![log slope against temperature](figures/log_slope_temperature.png)

The real-number model against the extracted column at tt, 16 pixels at five currents (model bench, CI run on e1a1592). The model is fitted to reads at 1.78 nA and 56.2 nA and interpolates between them; 1 nA and 100 nA lie a quarter decade outside that span.

![model against transistors](figures/model_agreement.png)

The calibrated error per pixel at the three corners, on the model (the specification's row 4) and on the transistors' own reads with the same calibration, with read noise on every read and 8 frames of each measurement averaged (model bench runs on 3abacba, first mismatch sample at each corner).

![calibrated error per pixel](figures/calibrated_error.png)

Settling after row select at ss_cold, a dark row followed by a row at 1 uA: 0.72 us to 1 mV (settle bench).

![settling step at ss_cold](figures/settling_ss_cold.png)

The buffer's loop gain at tt with 2 pF: 71.4 dB at low frequency, unity at 2.49 MHz, 81.1 degrees of phase margin (loop bench, Tian probe).

![loop gain and phase at tt](figures/loop_gain_tt.png)

## For the array designer

**Crosstalk between rows.** A bright row pulls the column to about 0.8 V while it is read, below the level that an unselected follower with a higher gate holds, so that follower keeps a channel to the column and couples the swing into its pd. A pixel in the log range sheds the charge with a time constant of about C n phi_t / I. On the extracted column at tt, with test pixels swept over the bend in steps of 0.2 decade among rows that were all dark and then all at 1 uA (make crosstalk, commit ed51cfd; every point is in the characterisation document, section Crosstalk between rows):

| pixel | bright rows less dark rows, at out | in photocurrent |
|---|---|---|
| 10 to 40 pA (linear range) | -1.50 to +0.87 mV | at most 0.0015 decade |
| 63 pA (just past the bend) | -8.17 mV | -0.012 decade |
| 100 pA | -4.12 mV | -0.072 decade |
| 158 pA | -1.63 mV | -0.030 decade |
| 251 to 631 pA | -0.83 to -0.50 mV | -0.016 to -0.010 decade |
| 1 nA | -0.23 mV | -0.004 decade |
| 1.58 nA | -0.18 mV | -0.003 decade |

A bright array makes a pixel just above the bend read low, by up to 0.072 decade (15%) at 100 pA. From 1 nA up it is well inside the calibrated error.

**Biases across the array.** The bias cell (14 x 528.7 um) sits at the array's left edge and holds the four masters, one unit of their slaves each. Each master drives a gate line on met1 that crosses every slice from edge to edge, so an array of any width takes four bias currents: 1 uA into bias_sink, 1 uA out of bias_sample, 2 uA into bias_buffer and 3.16 nA into bias_cal, from sources on vdd. The calibration line runs in weak inversion and settles with a time constant of about 50 us with one slice and about 85 us with three (its MIM in the bias cell and twelve mirror gates a slice), so allow a few hundred us after power-up, and more for a wide array, before the first calibration frame. One slice's low calibration current reads 1.016 to 1.024 times the reference (row bias_cal_copy, CI run on e1a1592); the column-to-column spread of the calibration currents, about 1%, is common to every pixel of a column.

**Columns side by side.** The three-column array (bias cell and three slices, abutted, no other wiring) passes both DRC decks and LVS. Its middle column's dark pixel moves by 0.107, 0.031 and 0.112 mV at tt, ss_cold and ff_hot when the pixels of the same row in both neighbouring columns go from dark to 1 uA (row array_crosstalk, at most 1 mV, one row slot each, CI run on e1a1592). The bench tightens ngspice's charge tolerance for it, because a dark pd just out of reset is a floating node whose level drifts with the time steps at the default.

**Light.** A vss plate on met5 covers the column and the bias cell, open over the sixteen photodiodes only, so no diffusion outside the photodiodes is left uncovered by metal (0 um2 in the column, the bias cell and the array, against 1789 um2 in the column before the shield). Both dummy rows have their photodiode under the plate, so the top one can serve as a black reference row.

**Dark level against temperature.** The dark output after 1 ms at tt and 3.3 V (make dark-temperature) is 1.589, 1.624, 1.614, 1.626 and 1.813 V at -40, 0, 27, 55 and 85 C. It stays within 37 mV up to 55 C; above that the diode's leakage takes over. In an array the dark level of each column should be taken from dark rows or a dark frame at the operating temperature, as the calibration does.

**Noise (an estimate).** ngspice has no periodic noise analysis and its devices are silent in transient, so the read noise is an estimate from .noise in three static states (the signal sample, the reset sample, and the followers and buffer with both switches open), with kT/C of each 0.5 pF hold capacitor added by hand (make noise). At tt it is about 0.4 mV rms at out, 0.0067 decade at 1 nA and 0.0057 decade at 100 nA (1.3 to 1.6% of the photocurrent, noise and slope runs on c43da58; the characterisation document, section Runs). The followers and the buffer give the largest part (314 uV), most of it the buffer's four 200 kOhm resistors. In the linear range the reset kT/C at pd adds about 209 uV at out with 52 fF at pd. The model bench makes the same estimate at every corner, 393 to 396 uV at tt, 357 to 360 uV at ss_cold and 405 to 411 uV at ff_hot (runs on 3abacba), and its calibration runs with it on every read, so the calibration averages 8 frames of each measurement (see Calibration). doc/characterisation.md has the breakdown.

**Temperature and calibration.** The log gain moves by about 0.3% per kelvin, so a system that calibrates once must allow for it, or calibrate at its operating temperature.

**Power.** 140.5 uW at tt and 3.3 V for the whole slice with the bias cell and its bias currents (frame bench, CI run on e1a1592), 126.4 uW at ss_cold and 156.2 uW at ff_hot. The level shifters and the sequencer are not included.

**What the model leaves out.** The model is within 4.9 mV of the transistors from 1 nA to 100 nA at every corner (CI run on e1a1592). Its linear-range reads (the dark frame and the two linear injections) are 42 to 99 mV off, because it leaves out the charge that MCAL returns to pd when it opens and the follower's gain near the reset level; the calibration takes both out of a real column, since it measures them. Its read noise is independent from read to read at the rms of the log-range estimate. It carries no noise below about 1 kHz, which would be shared by neighbouring frames and would not average away over N frames, and no reset kT/C at pd, which a linear-range read also carries (about 0.2 mV at out) and which does not reach reads from 1 nA up.
