# Design failures

Each entry is a failure that was met while building the column, with its cause and the fix.

## Circuits

**Column kick into log pixels.** The first frame run at tt read the rows from 100 pA to 1.6 nA up to 140 mV above their static log level (row 7, 630 pA: pd at 2.41 V against 2.27 V). With no row selected the sink pulled the column to 0 V, every drain-selected follower formed a channel at 0 V, and selecting a row returned that gate charge to its pd, which a pixel in the log region can shed only at I/C. Fix: a dummy row held in reset drives the column whenever no row is selected (line park_n). pd now reads within 0.1 mV of its static level from 1 nA up.

**Sampling switch droop.** With the transmission gate's nfet at L = 0.5 um, the hold nodes drooped 8 to 20 mV in 60 us at ff_hot while the column sat low. The nfet leaks at Vgs = 0 because of the card's poor subthreshold slope. Fix: L = 1 um, which leaves 1.1 to 1.3 mV, equal in both branches.

**Mirror ratio across model bins.** A single 48 um load and an 8 um master in the sampling pair's bias fell into different BSIM bins, so their ratio was not set by W alone. Fix: the load is six fingers of the master's width (nf = 6).

**Follower offset and headroom.** 10/0.5 pfet followers gave a vs to vr offset of -16 to +10 mV over 10 mismatch samples and left too little headroom at ss_cold. Fix: 20/0.5, which halves the offset's area term and gives 30 mV more headroom. The offset is common to every pixel of the column, so it does not enter the pixel-to-pixel sigma.

**Buffer loop could not be broken from a bench.** The feedback resistor sits inside the buffer cell on the same node as the Miller capacitor. Fix: the cell is two subcircuits (amplifier and resistor network), and the loop bench breaks the loop between them with a Tian probe.

**Crosstalk through drain-selected followers.** Among rows at 1 uA the column fell to 0.81 V, and every darker unselected pixel's follower, whose select sat in its drain, formed a channel to the column and coupled the column's swing into its pd: in the crosstalk sweep at tt (`make crosstalk`) a 100 pA pixel read 0.072 decade low among bright rows and a 63 pA pixel 8.2 mV low. The error depends on the scene, so the calibration can't remove it. Fix: the select moved into the follower's source as a native nfet (nfet_05v0_nvt, 1/0.9), whose threshold near 0 V passes the reset column from a gate at vdd; an unselected follower now sees only its own source node.

## Layout

**Photodiode under metal.** The first drawn pixel put its 8 um2 junction under a full array of contacts with li and met1 plates over it, and its MIM above that: 0.06 um2 of the junction was open to light, a fill factor of 0.03%. No bench could see it, because every bench injects the photocurrent as a current source beside the diode. Fix: the junction (now 4.6 x 4.35 um) fills the gap between the vss and col tracks with one contact at its top edge, the MIM moved over the log load, vlog moved to its own track between cal and the n-well, and the layout tests check that nothing but that contact's li lies over the junction and that the fill factor stays at 10% or more.

**Pixel capacitor against the row lines below.** A stack of three pixels failed KLayout's capm.2b and Magic's capm.11: the MIM sat 0.85 um above the met3 row lines of the pixel below, and the rules want 1.2 um from its bottom plate and 1.34 um from the capm. Fix: the capacitor moved up to 1.2 um above the pixel's own bottom edge, and the met3 island that takes its top plate down to pd moved above it by the same rule.

**Row line pitch.** With met3 row lines 0.3 um wide at 0.6 um pitch, the 0.38 um met3 pads of the gate vias overhung their line and came 0.26 um from the next one (m3.2). Fix: 0.7 um pitch.

**Slivers between devices.** Implants and poly-contact masks drawn device by device left gaps under their spacing rule: npc between facing gate bars in the level shifter, psdm between two pfets, nsdm between cascode diffusions in the sink, and rpm and psdm between resistor columns. Fix: one merged implant or mask box over each group.

**Contacts on a half grid.** A tap strip centred on a half-grid point rounded its contact row unevenly and put two contacts 0.165 um apart (licon.2, mcon.2). Fix: tap strips end on a 0.01 um grid. A capacitor length whose half is off the 5 nm grid did the same to its via3 rows (via3.2); the hold capacitors are 38.63 um long for that reason.

**MIMs at the slice edge.** A capacitor close to the side of the slice breaks capm.11 against the bottom plate of a neighbouring slice. Fix: the hold and Miller capacitors keep 0.8 um inside the slice, which a three-slice test array passed.

**Devices pushed out of the thick-oxide marker.** While sizes in the calibration source and the sink were varied, a longer mirror unit moved its diffusion outside the hvi box, and the extraction called it a 1.8 V device; only LVS saw it. Fix: the mirror rows moved left to keep room, and hvi covers each block from 0.4 um inside either side.

**Two gate bars on one bias line.** The bias cell's first drawing put the sink master's lower unit (gate bar on top) and its cascode (gate bar below) with both bars centred on the bias_sink line. The two rows of gate contacts overlapped, which KLayout's deck (licon.2, ct.1_b, ct.2) and Magic (mcon.2) refused. Fix: the lower unit's bar sits 0.8 um under the line and is tied up to it on met1.

**Via stacks of the bias cell's MIMs.** Each decoupling MIM's top plate came down to its line through a via stack on the riser lane at x = 1.5, where the via2's met2 pad came 0.115 um from the vss rail (m2.2), and the bottom plate's via2s on the rail sat 0.1 um from the capm (Magic's capm.8 and via2.4). Fix: the stack sits 0.25 um right of the lane, and the capm keeps 1.25 um inside each side of the cell with the rail's vias outside it. The capm's 1.25 um from the right edge also keeps Magic's 1.34 um from the leftmost slice's met3.

**Notch under the buffer's bias line.** With the master gone, the line across the amplifier ran under the bar that joins the tail's and the output sink's gate bars, and the output sink's bar starts 0.09 um left of the tail's. The corner between them left a 0.07 um gap of met1 (m1.2). Fix: the joining bar starts at the leftmost of the two.

**Light on the column blocks.** Before the shield, 1789 um2 of diffusion outside the photodiodes had no metal above it (the calibration mirror's weak-inversion units, the sink, the hold switches and the amplifier), so light would have added its own current to the 3.16 nA calibration reference and leaked the hold nodes. Fix: a vss plate on met5 over the column and the bias cell, open over the sixteen photodiodes only; `make gds` and the layout test measure the uncovered diffusion, 0 um2.

**Shield strip at the slice edge.** With the junction 1.5 um from the pixel's left edge, the met5 between the slice edge and the opening was 1.5 um wide, which Magic's met5.1 (1.6 um) refuses in a column of its own and in the array above the bias cell. Fix: the junction starts 1.6 um from the edge, with one nsdm box across the 0.35 um gap that this left to the follower's implant (nsdm.1).

**vs and vr over one resistor.** The vs and vr tracks ran down over the two segments of the xvs resistor only, so one of the four resistors had metal over it and vr coupled into the middle of the vs resistor. Fix: both tracks come down over the network's dummy columns and step across to their heads below the resistor bodies, and a substrate tap runs along both sides of the network and across its top.

**Estimated wire loads in the drawn column.** LVS of the column refused the schematic's estimated wire capacitors as ideal elements that can't be drawn. Fix: they left cells/column.spice once the column was drawn; the extraction now carries the wiring.

**Via stacks up to the pixel's straps.** The first drawing of the 16 um pixel stacked via2 and via3 on bare 0.38 um met3 pads, under met3's least area (m3.6, met3.6), and the stacks on the log load's vdd columns sat 0.265 um from the cal_en line (m3.2). Fix: a 0.5 um met3 pad in every stack, and the stacks 0.36 um or more from a row line.

**col beside cal in the pixel.** The first 16 um pixel ran its col and cal tracks side by side in its left band, 0.15 um apart, and the extraction coupled them by 1.84 fF in every pixel, about 33 fF over the column, onto a line that a follower at 3.16 nA holds. Fix: cal moved to the right band, with the injection switch in the top right corner, cal on its far side from the junction; the extraction shows no coupling between them now.

**MIM over the vss track's vias.** The pixel's MIM first started 0.6 um from the slice edge, with its bottom plate's via2s to the vss track inside the capm (Magic's capm.8 and via2.4). Fix: the capm starts at 1.3 um, and a met3 strip beside it takes the bottom plate to the vias on the track.

**Log load on a half grid.** With junctions of 6 and 6.5 um the log load's diffusion, set 0.535 um above the junction, started on a half grid point and its contact rows rounded unevenly (ct.2, mcon.2). Fix: the load's bottom edge is rounded up to a 0.01 um grid.

## Benches and tools

**d_cosim time reversal.** The first frame run printed 19 "time reversal in Icarus Shim VPI" errors, each at an edge on which the sequencer changed an output. d_cosim cannot take back an analog step: an output found after a step was accepted was sent back into it, ngspice cut the step short, and the logic was then ahead of the analog time. Fix: the sequencer's outputs are delayed by 450 ns, more than the 440 ns longest step that the decks allow, so every output lands in a step that is yet to come.

**d_cosim delay longer than a clock period.** With a 1 us output delay (two clock periods) control edges were lost: SHS rose once and never fell, and half the rows read vref. Fix: a delay shorter than one clock period (450 ns).

**Analog breakpoints on every clock edge.** A pulse source that put a time point on every clock edge also stopped the time reversal, but a frame run had not finished after 19 minutes of CPU (against 3.7). Fix: dropped for the output delay above.

**d_cosim started twice in one deck.** The first dark bench ran two transients (27 C, then 85 C) with the sequencer in d_cosim, and the second one failed with "mismatched XSPICE/co-simulator input counts: 5/0": the Icarus model can't be loaded again in the same ngspice session. Fix: the dark bench replays the sequencer's slot for row 0 as sources, with the same cycle timing and 5 ns edges; every other sequenced bench runs one transient.

**Wide d_cosim ports.** A 40-bit output port hung ngspice inside tran, and a 33-bit one dropped bit 0. The Icarus bridge keeps one 32-bit word a port. Fix: the wrapper splits the outputs into two ports of at most 32 bits.

**Print step as the longest step.** A transient with no longest step (`.tran 10n 2.1m`) took 214,000 time points against 8,500. Fix: every deck gives its longest step.

**Icarus and unique case.** iverilog printed "vvp.tgt sorry: Case unique/unique0 qualities are ignored". Fix: a plain case with a default.

**Icarus $isunknown on a wide concatenation.** In one testbench, $isunknown on the 58-bit concatenation of the outputs returned 1 from about 11 ms on, while each output alone returned 0. It could not be reproduced in a small module. The reset test must check each output on its own, or use the reduction `(^{...}) === 1'bx`.

**Dark bench's reset slot.** The hand-written replay in the dark bench reset row 0 without selecting or sampling it, while the sequencer keeps the row selected past the release of reset. Selecting it at the release alone moved dark_shift from 167 to 186 mV on the extracted column. Fix: the dark bench's slots are written by scripts/make_rig.py from the sequencer's slot table, as the cal bench's are (199 mV at tt).

**A source's current read in a loop.** The first crosstalk sweep read each row's photocurrent as `@ipd$row[current]` inside a foreach loop, and every record came out with an empty iph: ngspice took `$row[current]` for an index into a list variable and measured `@ipd3`, which does not exist. The script refused the records, so nothing wrong was printed, but a 10-minute run was lost. Fix: the decks copy each source's current into a plain vector (light3) after the transient and measure that.

**Charge tolerance on a floating pd.** The first run of the array bench read the middle column's dark pixel 2.9 mV lower with its neighbours at 1 uA than with them dark, against 1 mV. The waveforms showed the dark pd drooping 3 mV in the 55 us after its release with dark neighbours and 0.3 mV with bright ones; with tight tolerances it drooped 0.4 mV in both. ngspice's default charge tolerance (chgtol, 10 fC) lets a 50 fF floating node drift by millivolts whenever the steps grow, and the bright neighbours held the steps short. Fix: the array bench sets chgtol to 1e-17, which gives 0.03 to 0.11 mV in the same CPU time. The frame bench ran about twice as long with it, so the other benches, whose rows are far from a millivolt, keep the default.

**Light switched on in reset.** The first row crosstalk bench integrated its test pixels three times (among dark rows, among rows at 1 uA, among dark rows again) and turned each background row's light on and off in the middle of its reset. Its null row, the third read less the first, came out at 0.48 and 2.0 mV against 0.1 mV, and neither a tighter charge tolerance (1e-18) nor reltol = 1e-4 moved it by more than 0.2 mV. The column showed why: a row lit in its reset is released in light, and its pd pulls the column to 0.81 V in the half cycle before it is deselected, so the first dark integration held fourteen such pulls and the third none. Fix: a row's light comes on only once it is deselected, and the bench reads its two dark integrations first and the bright one last, so that no row has to go dark again.

**Crosstalk at the default relative tolerance.** On the source-selected pixel the crosstalk sweep at tt (chgtol = 1e-17, reltol at its default of 1e-3) read a pixel at the bend 1.56 mV higher among rows at 1 uA than among dark rows at 63 pA, and 0.80 and 1.06 mV at 100 and 158 pA, against the row's 1 mV. The row crosstalk bench, whose slots are replayed rather than co-simulated, read 0.01 and 0.02 mV for the same pixels, and its null row 0.19 mV. The same sweep with reltol = 1e-4 read -0.14 to +0.03 mV from 63 to 158 pA (and at most 0.21 mV anywhere from 10 pA to 1.58 nA): the dark run's read at 63 pA moved by 1.6 mV and the bright run's by 0.1 mV. A pixel at the bend sheds a charge error only with the time constant of its log load at tens of pA (about 100 us), so the solver's relative error on that node's charge stays in the read. Fix: the row crosstalk bench and both sweep decks run at reltol = 1e-4, at about twice the CPU; the other benches keep the default, since their rows are far from a millivolt at the bend.

**Measures across two operating points.** The first reset and ratio benches kept a vector from one `op` and read it after the next, and ngspice reported the vector missing, because each `op` opens a new plot. Fix: the first plot's name is kept and its vector read as plot.vector.

**A block row that signoff could not read.** The level shifter's first swing figure was the drop of its output below vdd in mV, about 0.006 mV, which signoff took for a figure missing its unit prefix, and at ss_cold it came out at -0.001 mV, which meets a lone maximum only by being negative. Fix: the bench prints the settled swing as a percentage of vdd, at least 99.

**Settle bench's dark row.** The first settle bench selected a dark row that had not been reset since the operating point, so its pd sat at the log level of its leakage and the step was 0.4 V instead of 1.1 V. Fix: the bench resets the dark row 4 us before selecting it, as the sequencer would have done a frame earlier.

**A MIM in the n+ net measure.** The first net extraction of the pixel's n+ regions, for the distances from the opening, named the junction "pd,vss": it took every via3 as a joint between met3 and met4, and a MIM's via3s land on its capm, not on the bottom plate. Fix: via3 over capm is left out of the connectivity; a net joined that way would read 0 um from the opening and fail the layout test.

## Model bench and model

**Shortened slots sized for 35 fF.** The first model bench gave a 1 nA read 54 us after its reset (50 fC over the current, plus 4 us) and the log low injection 16 us, as the plan's hand estimate with 35 fF had it. At tt both were settled (the 1 nA read 0.12 to 0.27 mV from the same pixel after a full frame), but at ss_cold the bench's own slot check read 6.7 mV apart, the model missed the 1 nA read by 13.4 mV and the calibration of the transistors' own reads was 0.12 decade off. The extracted pd holds about 46.5 fF at ss_cold (the MIM at its high corner and about 7 fF of wiring), and pd falls about 1.2 V from its kicked reset level to the log level, so the linear discharge alone takes 56 us at 1 nA and 18 us at 3.16 nA. Fix: every wait before a read is 70 fC over the current plus 2 us (72 us at 1 nA), and the slot check stays as a project row at tt and ss_cold.

**Short log high injection at ss_cold.** With the waits resized, the log high slots still injected 31.6 nA for only 5 us, and at ss_cold two pixels read 8 mV under the model and the calibration of the transistors' reads was 0.17 decade off. pd fell to its level within 2 us and then crept back up by several mV: once pd is at the log level, MCAL runs near the edge of saturation and the cal line settles more slowly than pd. Fix: both log slots keep the sequencer's own 40 us injection; only the slot's end moves up to a cycle after the deselect.

**Reset level taken as MRST's drop.** The model's reset level was vdd less a resistance times the light, and the first fit took that resistance from the reset level at 56 nA alone. The reset sample sits about 0.8 mV under vdd whatever the light, so the fit gave 16 kOhm and the model read 1.3 mV low at 100 nA, 0.014 decade after calibration. A fit from each pixel's two reset levels then turned one disturbed probe into 33 kOhm. Fix: the light-dependent part is the column's median over the sixteen pixels, and the rest goes into the readout offset.

**The calibration-source fault past the CI budget.** On the machine of the CI runs of the redrawn column a model bench run took 11 to 16 minutes of CPU, and signoff reran the calibration-source fault's six model runs two at a time after the main runs, so the first CI run of the redrawn column was heading for about 65 minutes against 60. Fix: the sizing run before the main run also injects the source's low and high current into row 15 and takes the ratio through that row's log load; a ratio outside 5 to 20, which the four-measurement calibration can't use, ends the bench with cal_error_dec and transistor_cal_error_dec at inf. The fault is now caught in 30 s, and CI took 21 minutes (run on e1a1592).

**Icarus case on a string.** The model's parameter reader used a case statement on a string, which matched the first entry and then compared every later one wrongly (and printed "%load/v error" lines). Fix: an if chain with ==.

**Icarus var real array ports.** An unpacked real array declared as `input var real` failed to compile ("must have a single driver, found (2)"), while `input real` works.

**A failed calibration that gave no value.** The first way for the model bench to fail when the mean measured log gain was more than 10% from the model's slope was to exit non-zero. signoff takes a command that exits non-zero as a run with no value, and a fault that only stops the run is no catch, so the calibration-source fault could never be shown to fail calibrated_error; the sequencer bench's $fatal had the same effect on its fault. Fix: the model bench prints cal_error_dec = inf with the reason, which fails the row, and the sequencer bench, run by signoff, prints its error count and exits 0 (its own make target still ends in $fatal).

**The model's calibration frames after the reset synchroniser.** With the two-flip-flop reset synchroniser in the sequencer, the model bench stopped with "the model's calibration run lacks ('dark', 0)": model/calibration_tb.sv started counting its frames on the first edge after the release of reset, two edges before the sequencer's first frame, and labelled the reads of the wrong frames. Releasing reset two edges earlier instead left every register unknown, because the testbench's reset started high with no edge and the synchroniser then saw no clock edge with reset high. Fix: reset stays asserted over the first clock edges, and the testbench waits out the synchroniser's two edges before its first frame. The co-simulated sequencer of the frame benches is released two edges earlier for the same reason (benches/rig/sequencer.inc), so its first frame still starts at 2.5 us.

## Calibration

**Calibrated error on silent reads.** calibrated_error read 0.00002 to 0.00011 decade at every corner (CI run on e1a1592), because the model's reads carried no noise and the calibration took the model back to its own equations. It could not say how many frames a real calibration needs: with the read noise of the .noise estimate (about 0.4 mV rms at out) on every read, one frame of each measurement leaves up to 0.030 decade on the model and 0.040 on the transistors' reads at ss_cold (model bench runs on 3abacba). Fix: the model bench runs the noise bench's static states at its own corner and sample and puts that rms on every read of the model and of the transistors, each read with its own seeded draw; caplux_cal averages N frames of each measurement, stated in the file with the read noise against which they are judged; and the rows are judged at N = 8, where the calibration's share falls below the noise of the one read that is corrected.

**A dark current below zero on the extracted column.** The extraction's dark current on the extracted column at tt came out at about -1.1 pA for every pixel. The linear reads carry the charge that MCAL leaves on pd when it opens (about 1 fC, 21 mV at out), and the dark frame does not, so the linear zero sits above the dark level. A check that refused every dark current below zero would have refused every real column. Fix: the check bounds the dark charge over the integration at -5 to 50 fC (-5 to 50 pA at 1 ms), which passes the switch charge and refuses a dark frame in the light or a garbled file, and the datasheet says what idark holds.


**The dark-current floor against the source select.** With the select in the follower's source, the model bench's transistor calibration at tt and ss_cold (`signoff sim signoff/caplux.toml model --corner tt -j 1`, and the same at ss_cold, on commit d26c0dd) refused the column: three of the four runs had a pixel whose dark current read below the library's floor of -5 pA at 1 ms (-5.2 pA at tt, -5.0 to -6.8 pA at ss_cold; -3.4 to -6.8 pA over all pixels). An unselected follower's source floats up to its pd less a threshold. A row reset while selected, as in an image slot, lets its follower's source rise after the release, which lifts pd by about 20 mV, and drops it again when the row is next selected. A row reset unselected, as in the calibration slots, has its follower's source up already, so its linear reads get only the drop, about 1.3 fC more than the dark frame, on top of the injection switch's 1 to 2 fC. The calibration takes it into idark as it takes the switch charge, and with the floor moved the same runs on commit 9634475 calibrate to 0.0007 to 0.0010 decade at tt and 0.006 to 0.007 decade at ss_cold. Fix: the floor is -10 fC over the integration (-10 pA at 1 ms); a dark frame under light still reads far above the ceiling.

**hvi short of a diffusion's edge.** The kit's periphery rules want hvi 0.18 um past every thick-oxide diffusion and tap (diff/tap.22); the KLayout deck that signoff runs has no such rule, so nothing flagged the three misses below. The amplifier drew its hvi 0.185 um around the met1 that tap() returns instead of the tap's diffusion, 0.08 um short below the bottom tap and 0.13 um beside the input quad's tap; the pixel's injection switch ended 0.15 um below the top edge, where the top pixel's hvi ends. Fix: the amplifier's hvi takes the taps' drawn edges, the switch and its cal_en line sit 0.05 um lower, and the layout tests measure the rule on every drawn cell.
