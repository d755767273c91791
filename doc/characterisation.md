# caplux characterisation

These are the caplux column's datasheet curves, with the figures that a designer needs to place the column in an array: crosstalk between rows, the dark level over temperature and an estimate of the read noise. Every figure comes from the extracted column (capacitance with coupling) at the named corner. The runs sit outside CI. sim/characterisation.toml includes the sign-off configuration, so its frame, slope, settle and loop benches are exactly those of CI, and it adds benches of its own:

| bench | what it runs |
|---|---|
| crosstalk_dark, crosstalk_bright | a priming frame and three read frames with the sequencer; rows 3, 7, 11 and 15 swept from 10 pA to 1.58 nA in steps of 0.2 decade, every other row at 0 (dark) or at 1 uA (bright) |
| pixel_diode | one pixel alone: C at pd from a linear discharge and the dark current at pd (the architecture document, section Pixel) |
| dark_temperature | the dark bench's row 0 read after a full 1 ms in the dark, at the temperature of the run |
| noise | the column held in three static states for .noise (see Noise) |

## Runs

Each target of sim/datasheet.mk simulates its runs once, each into a folder of its own under build/characterisation/, and then only reads their logs, so a figure can be drawn again without a simulation. The file run.txt in each folder names the commit and the command.

| target | what it gives |
|---|---|
| `make datasheet-figures` | the transfer curve at three corners, the log slope against temperature, settling at ss_cold and the buffer's loop gain, as PNGs in doc/figures/ |
| `make crosstalk` | the crosstalk table of each corner |
| `make dark-temperature` | the dark output table and doc/figures/dark_temperature.png |
| `make noise` | the noise table |

Every run on this page but crosstalk was made on commit abd5483, on the pixel for an array (16 x 16 um, the select a native nfet in the follower's source, 62 fF at pd at tt), as `make -j 4 datasheet-figures dark-temperature noise` on eight cores; the circuits there are those of the CI run on 0c2bcab. The crosstalk runs were made on commit 0c2bcab (the pixel for an array) and on commit 703c3ec (the drain-selected pixel), each six at a time (see Crosstalk between rows). CPU is ngspice's analysis time.

| folder | `signoff sim sim/characterisation.toml ...` | CPU a run |
|---|---|---|
| frame | `frame --corner tt,ss_cold,ff_hot -j 2` | 1.63 min (tt), 1.72 min (ss_cold), 1.65 min (ff_hot) |
| slope | `slope --corner tt --at temp=-40,27,85 -j 2` | 1.82 min (-40 C), 1.64 min (27 C), 1.59 min (85 C) |
| settle | `settle --corner ss_cold` | 0.21 min |
| loop | `loop --corner tt` | 0.1 s |
| crosstalk | `crosstalk_dark crosstalk_bright --corner tt,ss_cold,ff_hot -j 6` | 14.2 to 15.7 min (source select), 16.4 to 18.4 min (drain select) |
| dark_temperature | `dark_temperature --corner tt --at temp=-40,0,27,55,85 -j 2` | 0.26 to 0.31 min |
| noise | `noise --corner tt` | 5.5 s |

## Transfer curve

![transfer curve at tt, ss_cold and ff_hot, one frame on the extracted column](figures/transfer_corners.png)

The frame run at each corner (folder frame, `make datasheet-figures`), with the 16 pixels from 1 pA to 1 uA, 0.4 decade apart; the power is the slice's in that scene. The output rises from about vdd/2 in the dark, steeply through the linear range, and bends into the log range between 63 and 100 pA at tt.

| corner | out at 1 pA | out at 1 uA | least slope over 0.4 decade | power |
|---|---|---|---|---|
| tt | 1.609 V | 2.621 V | 43.4 mV/decade | 140.5 uW |
| ss_cold | 1.465 V | 2.506 V | 38.8 mV/decade | 126.4 uW |
| ff_hot | 2.125 V | 2.733 V | 48.9 mV/decade | 156.8 uW |

These are the same figures as the CI run on 0c2bcab. The least slope lies in the darkest interval, 1 to 2.5 pA, at every corner: 1.5 pA over 1 ms moves 62 fF by only 24 mV. At ff_hot the 1 pA output sits 0.33 V above vref (1.8 V there), against 0.04 V below it at tt, because the diode's leakage at 85 C (about 28 pA) has already discharged pd by part of the linear range.

## Log slope against temperature

![log slope of each half decade from 1 to 100 nA against temperature at tt](figures/log_slope_temperature.png)

The slope run at tt and 3.3 V at three temperatures (folder slope, `make datasheet-figures`):

| temperature | 1 to 3.16 nA | 3.16 to 10 nA | 10 to 31.6 nA | 31.6 to 100 nA | 1 to 100 nA |
|---|---|---|---|---|---|
| -40 C | 50.6 | 53.6 | 53.4 | 53.0 | 52.7 mV/decade |
| 27 C | 63.1 | 68.3 | 68.0 | 67.4 | 66.7 mV/decade |
| 85 C | 72.8 | 79.8 | 80.2 | 79.9 | 78.2 mV/decade |

The slope follows the absolute temperature of MLOG's subthreshold slope: over 1 to 100 nA it is 0.226, 0.222 and 0.218 mV/decade per kelvin at the three temperatures. The lowest half decade, 1 to 3.16 nA, reads 3 to 7 mV/decade below the others on the pixel for an array (about 2 mV/decade on the drain-selected pixel), so the 1 nA read sits a few mV higher than the log line through the others. The specification holds the log slope to 40 to 85 mV/decade at 27 C only. At 85 C the steepest half decade is 4.8 mV/decade below that ceiling. The log branch's level moves with temperature and with vref as well as its slope, so a calibration holds at the temperature and supply at which it was run: calibrate at the operating temperature and supply.

## Settling

![out against time after row select, a dark row then a row at 1 uA, at ss_cold](figures/settling_ss_cold.png)

The settle run at ss_cold (folder settle, `make datasheet-figures`). A row at 1 uA is selected after a dark row just out of reset, with SHS closed. out settles to within 1 mV of its final 2.505 V in 0.74 us after row select, against the specification's 4 us. SHS opens 5 us after select.

## Buffer loop gain

![loop gain magnitude and phase of the buffer with 2 pF, with the phase margin marked](figures/loop_gain_tt.png)

The loop run at tt (folder loop, `make datasheet-figures`): the buffer in its difference configuration with 2 pF, the loop broken by a Tian probe between the amplifier and its resistor network. The loop gain is 71.4 dB at low frequency and crosses unity at 2.49 MHz with 81.3 degrees of phase margin (the specification asks for at least 55). The amplifier draws 19.8 uA.

## Crosstalk between rows

The crosstalk runs (folder crosstalk, `make crosstalk`) read a priming frame and three read frames with the sequencer, as the frame bench does. Rows 3, 7, 11 and 15 hold the test pixels, so that each is read after three background rows. Each test pixel takes a new photocurrent while it is in reset at the start of a frame, so every read integrates one current for the whole 1 ms, and the twelve reads sweep the bend from 10 pA to 1.58 nA in steps of 0.2 decade. The background rows are all dark in one run and all at 1 uA in the other, and nothing else changes. Both decks run at a charge tolerance of 10 aC and a relative tolerance of 1e-4: at ngspice's defaults a test pixel's floating pd drifts with the time steps that the bright rows force, and a pixel at the bend reads up to 1.6 mV off (Design failures, sections Charge tolerance on a floating pd and Crosstalk at the default relative tolerance). The tables give each test pixel's read among bright rows less its read among dark rows.

The output is turned into decades of photocurrent on the dark run's own sweep, which is the transfer curve with no bright neighbours. Each difference is divided by the slope of the segment from the test pixel to its neighbour on the side where the bright read landed. At the bend the two segments differ by more than ten times, so a difference of a few mV there is 0.01 decade on the linear segment and about 0.1 decade on the log one.

The same sweep was run on the drain-selected pixel of the array-ready slice (16 x 12 um, 52 fF at pd) and on the pixel for an array (16 x 16 um, the select a native nfet in the follower's source, 62 fF at pd):

| corner | photocurrent | drain select, out | drain select, decade | source select, out | source select, decade |
|---|---|---|---|---|---|
| tt | 10 to 40 pA | -0.48 to +0.38 mV | at most 0.0004 | +0.03 to +0.05 mV | at most 0.0001 |
| tt | 63 pA | -7.88 mV | -0.0100 | +0.03 mV | +0.0001 |
| tt | 100 pA | -4.10 mV | -0.0710 | -0.11 mV | -0.0004 |
| tt | 158 pA | -1.76 mV | -0.0323 | -0.14 mV | -0.0024 |
| tt | 251 pA to 1.58 nA | -0.87 to -0.15 mV | -0.0170 to -0.0025 | -0.21 to -0.10 mV | -0.0039 to -0.0017 |
| ss_cold | 10 to 40 pA | -0.17 to +0.25 mV | at most 0.0003 | +0.05 mV | at most 0.0002 |
| ss_cold | 63 pA | -3.90 mV | -0.0027 | +0.03 mV | +0.0000 |
| ss_cold | 100 pA | -2.83 mV | -0.0229 | -0.08 mV | -0.0001 |
| ss_cold | 158 pA | -1.29 mV | -0.0309 | -0.09 mV | -0.0020 |
| ss_cold | 251 pA to 1.58 nA | -0.75 to -0.11 mV | -0.0190 to -0.0023 | -0.20 to -0.08 mV | -0.0049 to -0.0017 |
| ff_hot | 10 to 16 pA | -1.49 to -0.57 mV | at most 0.0031 | -0.15 to -0.10 mV | at most 0.0004 |
| ff_hot | 25 pA | -10.89 mV | -0.0203 | -0.07 mV | -0.0002 |
| ff_hot | 40 pA | -10.08 mV | -0.0912 | -0.06 mV | -0.0005 |
| ff_hot | 63 pA | -6.55 mV | -0.1174 | -0.06 mV | -0.0013 |
| ff_hot | 100 pA to 1.58 nA | -3.17 to -0.10 mV | -0.0551 to -0.0014 | -0.09 to -0.04 mV | -0.0015 to -0.0006 |

Runs: `make crosstalk` on commit 703c3ec with the crosstalk decks of commit 4443097 (the drain select), and on commit 0c2bcab (the source select); every run took 14 to 18 minutes of CPU at these tolerances, six at a time on eight cores (folder crosstalk). `python3 scripts/characterise.py crosstalk build/characterisation/crosstalk` prints every point of each corner.

On the drain-selected pixel a row at 1 uA pulls the column to 0.81 V at tt while it is read, below the level that an unselected follower with a higher gate holds, so that follower keeps a channel to the column and couples the swing into its pd. While its pd is pulled down, a pixel in the log range draws charge from its log load, and it finds itself that much high when the column returns. It sheds the excess with a time constant of about C nUt / I, which is 20 us at 100 pA and 2 us at 1 nA with 52 fF at pd, so what is left at its read falls quickly with the light. The worst point sits just above the bend, which lies near 40 pA at ff_hot, where the dark current has already taken part of the linear range, and between 40 and 100 pA at tt and ss_cold. A pixel in the linear range keeps all its charge and gets it all back, so it moves by little.

With the select in the follower's source, an unselected follower's channel is cut off from the column by its own select, whose gate sits at 0 V with the column at 0.4 V or more (select bench). Every difference falls to 0.21 mV or less at every corner, at most 0.005 decade, about what the solver gives between two dark runs at these tolerances. The bend now lies between 63 and 100 pA at tt, where 62 fF at pd puts it.

A short bench of the same kind runs in CI (row_crosstalk, the architecture document, section Verification). Two test pixels at the first two 0.2-decade points above the bend, 158 pA in row 7 and 100 pA in row 8, are each integrated twice among dark rows and then among rows at 1 uA, on the sequencer's slots replayed as sources, at the same tolerances. Each row compares the read among bright rows with the mean of the two dark reads, and a null row holds the two dark reads together. On the source-selected pixel it reads 0.155 mV at 158 pA and 0.002 mV at 100 pA against the project's 1 mV, and its null row 0.001 and 0.045 mV against 0.1 mV (`signoff sim signoff/caplux.toml row_crosstalk --corner tt` on commit 4443097, 8.9 minutes of CPU with seven runs on eight cores). On the drain-selected pixel the first form of the bench, at the default relative tolerance and with its test pixels at 100 and 63.1 pA, read 4.74 and 1.52 mV (commit d4b711f).

## Dark output against temperature

![dark output after 1 ms against temperature at tt and 3.3 V](figures/dark_temperature.png)

The dark_temperature runs at tt and 3.3 V (folder dark_temperature, `make dark-temperature`). Row 0 is reset and read 2000 cycles (1 ms) later in the dark, with the dark bench's slots.

| temperature | dark out | pd at the read | out less out at 27 C |
|---|---|---|---|
| -40 C | 1.6068 V | 3.3595 V | -4.2 mV |
| 0 C | 1.6140 V | 3.3498 V | +3.0 mV |
| 27 C | 1.6110 V | 3.3544 V | 0 |
| 55 C | 1.6370 V | 3.3182 V | +26.1 mV |
| 85 C | 1.9430 V | 2.8981 V | +332.1 mV |

From -40 to 55 C the dark level stays within 31 mV. Above 55 C the diode's leakage takes over, and at 85 C pd reads 0.46 V lower than at 27 C. The shift from 27 to 85 C (332 mV) is the dark_shift stretch row, unmet against 20 mV, as in the project's results table; the 39 um2 junction of the pixel for an array leaks about 28 pA at 85 C, against 17 pA for the 20 um2 junction that gave 199 mV here before. In an array the dark level of each column should be taken from dark rows or a dark frame at the operating temperature.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of a read is an estimate from .noise. The noise bench holds the column in three static states, with row 0 selected and lit at 1, 10 and 100 nA and the logic lines at vdd or 0 (no level shifters):

| state | held | noise taken at | gives |
|---|---|---|---|
| signal | row 0 in its log range, SHS closed | the S hold node | what C_S holds when SHS opens: pd's noise in the log range (MLOG), the follower and the sink |
| reset | row 0 in reset, SHR closed | the R hold node | what C_R holds when SHR opens: the pixel in reset, the follower and the sink |
| chain | both switches open | out | the two pfet followers, their loads and the buffer with its resistors |

A hold node's noise in its tracking state, integrated over all frequencies, is what the capacitor keeps when its switch opens. The two samples of a read are taken 5.5 us apart by different states, so they are added as independent. The noise is integrated from 1 kHz (about the frame rate) to 1 GHz. The two sampled terms are referred to out with the gain from the S hold node to out, which the bench measures in the signal state with a small signal at 10 kHz (0.932 to 0.936 at tt; the R hold node floats there and its capacitor holds it still). The slope run's large-signal gains give 0.937 from 1 to 100 nA.

The sampling switches' own noise is taken by hand as kT/C of 0.5 pF for each hold capacitor (91 uV each at 27 C). The bench prints every device's share (ngspice's `set sqrnoise`, V2), and the estimate takes the switch devices' shares out of the signal and reset states before the kT/C terms go in, so no switch's model noise enters the total. This also keeps the kit's noise model of a fully-on nfet_g5v0d10v5 out of the figures. In these runs the sampling switches' nfets came out positive, and two devices came out negative in the states: the selected row's native select (nfet_05v0_nvt, fully on in the follower's source), whose share at a hold node was about -9e-19 V2, and the nfet of the calibration source's cal_lo inverter, fully on with its drain at 0 V, below 1e-18 V2. Both were counted as zero (15 shares over the nine runs), so the select's own channel noise is not in the totals.

The estimate lives in scripts/noise.py, and scripts/characterise.py and the model bench both use it. The model bench runs the same three states at every corner and mismatch sample of its own, and puts the largest of the three totals on every read that its calibration takes or judges (the architecture document, section Model and calibration): 401 to 402 uV at tt, 367 to 369 uV at ss_cold and 413 to 417 uV at ff_hot (CI run on 0c2bcab).

The light's own shot noise is not included, because the photocurrent source is ideal. In the log range it is about as large as MLOG's own share at pd.

Results at tt and 27 C, from folder noise for the states and the gain and folder slope for the local slope (runs on abd5483, see Runs):

| at out | 1 nA | 10 nA | 100 nA |
|---|---|---|---|
| signal sample, pixel side | 175 uV | 170 uV | 152 uV |
| reset sample, pixel side | 119 uV | 120 uV | 120 uV |
| kT/C of both hold capacitors | 120 uV | 120 uV | 121 uV |
| followers and buffer | 314 uV | 314 uV | 314 uV |
| total | 397 uV | 395 uV | 388 uV |
| local log slope (slope run, 1/6 decade either side) | 57.8 mV/decade | 68.2 mV/decade | 67.3 mV/decade |
| total, input-referred | 0.0069 decade | 0.0058 decade | 0.0058 decade |
| the same in photocurrent | 1.6% | 1.3% | 1.3% |

The noise of a read is about 0.4 mV rms at out, or 0.006 to 0.007 decade, three to five times below the pixel-to-pixel offset before calibration (1.3 to 1.7 mV sigma). The chain after the hold capacitors is the largest term. Its density at out is 359 nV/rtHz at 10 kHz and 133 nV/rtHz at 1 MHz, and the buffer's poly resistors give 234 uV of its 314 uV, most of it from the four 200 kOhm resistors. The largest single MOS shares at 10 nA are one of MLOG's three fingers in the signal state (76 uV at the hold), the follower MSF in the reset state (69 uV at the hold) and the buffer's bias master in the bias cell in the chain (78 uV at out). The bias master's share is its own channel noise, mirrored into the tail and output currents (the bench current into it is noiseless).

In the linear range the pixel keeps the kT/C of its reset at pd from the release to the read. With 62 fF at tt and the follower's gain (0.789) that adds 190 uV at out. In the log range pd forgets it within a few time constants of C nUt / I, so it is not in the totals above.
