Design review
=============

The plan was reviewed three times before and during the first design work, each time by reviewers
who had no part in it and who worked from the specification and the plan alone. The first review
(R1 to R9) read the original plan; the second (C1 to C4) read the same plan again and found cases
that the first had missed; the third (N1 to N5) read the plan after it took the fixes of the second.
Every finding was worked as a concrete failing case. The tables keep the case, its severity, what
was done, and the test or run that covers it. A covering part that is not built yet says so, and
stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The slope budget assumed 60 mV/decade at pd. The kit's nfet_g5v0d10v5 card stays on BSIM4's
       half-slope branch in weak inversion, so MLOG 10/1 moves its source about 91 mV/decade, and the
       output is near 70 mV/decade. A rule to add gain below 44 would have pushed it over 85.
     - high
     - Budget against the 85 ceiling, MLOG and MSF at L = 1 um, no gain in the chain.
     - slope bench (row log_slope), which also prints the slope at pd, col, vs and out and the gain
       of each stage
   * - R2
     - cal_en and the current select fell 5 us before SHS in a log calibration slot. MLOG recharges
       pd within a microsecond, so both injections read alike and the log gain fit collapses.
     - high
     - Injection starts at the release of reset and is held until SHS falls (sequencer, log modes).
     - cal bench (row cal_ratio) on transistors; the sequencer's bench (row sequencer_bench), which
       checks that cal_en and the select are held until SHS falls, and its planted slip
       (tests/faults/sequencer_log_injection_short.patch) in the CI run on 413b731
   * - R3
     - The cal line floated between injections and idle mirror drains fell to 0 V, so closing MCAL
       shared charge with pd and a 4-cycle injection moved pd anywhere from 119 mV to twice 181 mV.
     - medium
     - Replica loads hold each idle branch at its working level; the line is held by MPRE (see C1);
       the conversion gain comes from two injection lengths.
     - inject bench (row inject_linearity) and cal bench; the model bench runs the four
       measurements on the extracted column and calibrates its own reads (CI run on 413b731)
   * - R4
     - The diode leaks about 150 times more at 85 C than at 30 C, and ngspice's default gmin adds
       about 10 pA at pd, so a dark pixel at ff_hot started halfway to the transition.
     - high
     - About 8 um2 of diode and a MIM for the rest of C; gmin = 1e-15 in the configuration's spice
       options, so in every run.
     - frame bench at ff_hot (rows monotonic, function_corners); dark bench (row dark_shift)
   * - R5
     - At ss_cold an MSF of 2/0.5 put the column at 1.71 V in reset, and vr only 0.14 V below vdd.
     - medium
     - MSF at L = 1 um; pfet followers of 20/0.5.
     - frame bench at ss_cold, which prints the headroom of vr below vdd and the lowest column level
   * - R6
     - A minimum MRST is 15 to 20 kOhm at ss_cold, so the reset sample sags 20 mV at 1 uA and the
       top interval of row 1 loses it.
     - medium
     - MRST 4/0.5, 1.7 kOhm at ss_cold (1.7 mV at 1 uA in a single-pixel run).
     - frame bench at ss_cold (row monotonic, top interval)
   * - R7
     - Wide res_high_po resistors put over 150 fF on the summing node and cost 37 degrees at
       ss_cold.
     - medium
     - Resistors 0.69 um wide.
     - loop bench (row phase_margin) at every corner, with the kit's resistor capacitance
   * - R8
     - The model fitted on block decks would get other mismatch draws than the pixels in the column
       deck.
     - high
     - One ngspice session per sample on the column netlist.
     - model bench (rows model_agreement, calibrated_error), CI run on 413b731
   * - R9
     - A calibration-source error shared by all pixels cancels against the column mean, so the
       planned fault could not fail calibrated_error.
     - medium
     - The planted slip must collapse the 1:10 ratio or break one pixel's path, and is shown to fail
       the row first.
     - tests/faults/calibration_source_short_unit.patch (the ilo unit at l=1, ratio 1.01 on the
       extracted source), which fails calibrated_error in the CI run on 413b731

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - pd, cal and MCAL's gate all started at vdd, so MCAL stayed off until the small calibration
       current had pulled the whole cal line down by about 1 V. A 12-cycle linear injection moved a
       100 fF line by 0.19 V and put no charge on pd, and the log low injection failed above 85 fF.
     - high
     - The pfet precharge became MPRE, an nfet from vdd drawn as MCAL, which carries the selected
       current whenever no pixel injects. The line then already sits where MCAL conducts that
       current, and moves by under 1 mV during an injection (inject bench at tt).
     - inject bench (row inject_linearity, 2.02 at tt) and cal bench (row cal_ratio)
   * - C2
     - The sequencer is 1.8 V logic and the column's switches need their gates at vdd. Without level
       shifters a 1.8 V rst_n never turns MRST off and MSEL never deselects, while benches driven at
       vdd level pass.
     - high
     - A level shifter on every control line (54, with park_n), in the column netlist; the benches
       drive them from the logic level, which follows the corner (1.64 V at ss_cold).
     - every column bench (rows function_typical, function_corners and the rest)
   * - C3
     - Dividing corrected deviations by the measured log gain rewards a calibration that
       overestimates every pixel's gain, for example an unsettled 3.16 nA injection.
     - medium
     - Convert deviations with the model's true mean log slope, and fail the bench when the mean
       measured gain is more than 10% from it.
     - model bench (rows calibrated_error and calibration_gain), CI run on 413b731
   * - C4
     - Only the leaf cells were to be drawn and listed, so a broken assembly (swapped vs and vr,
       shorted row lines) would pass DRC, LVS and the extracted rows.
     - medium
     - The column is to be listed as a drawn cell of its own, and log_slope and settling run on its
       extracted netlist.
     - the column is listed with its layout, and its LVS and the layout fault run in CI (run on
       df6ddb7)

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - With no row selected the sink pulled the column to 0 V, every drain-selected follower formed a
       channel, and selecting a row returned about 9 fC to its pd. A log pixel below a few nA can't
       shed that before SHS, so the 1 to 3.16 nA half-decade read 176 mV/decade at the column. The
       first frame run showed it too: at tt, rows from 100 pA to 1.6 nA read up to 140 mV above
       their static level.
     - high
     - A dummy row (a pixel held in reset) holds the column whenever no row is selected, on its own
       line park_n.
     - frame bench (pd now within 0.1 mV of its static log level from 1 nA up at tt); slope bench
   * - N2
     - The plan said cal_pre stayed high for the whole frame and its table pulled it low, and logic
       written from the prose would split the injection with MPRE (about 45 to 55).
     - medium
     - One statement of when cal_pre is low.
     - cal bench (row cal_ratio); the sequencer's bench checks that cal_pre is low only while an
       injection runs (row sequencer_bench, CI run on 413b731)
   * - N3
     - The plan's 3 to 6 minutes of CPU a frame run held only with the clock off the analog timeline
       and a set longest step.
     - medium
     - The clock is an XSPICE event source, every deck sets its longest step, the offset bench runs
       one frame, the dark bench stops at the first full read, and the planted fault is aimed at the
       loop bench.
     - CPU times recorded in the README
   * - N4
     - The 8 um2 diode alone leaks about 8 pA at ff_hot, so a dark pixel droops about 0.2 V over
       1 ms at 85 C.
     - low
     - None; dark_shift is a stretch row and is expected to print unmet.
     - dark bench (row dark_shift)
   * - N5
     - A 10/1 pfet follower leaves vr 0.17 V below vdd at ss_cold.
     - low
     - Followers of 20/0.5.
     - frame bench at ss_cold (headroom of vr printed)

Fourth review: layout, model bench and verification budget
----------------------------------------------------------

A fresh reviewer read the specification and the plan's sections on the layout, the model bench and
the verification budget, together with the landed column, and worked each case by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - Once the buffer is drawn, the benches simulate the extraction of its GDS. The buffer fault
       edited only the netlist (Miller capacitor 24 to 2.4 um), the copy kept the old GDS, and
       phase_margin stayed at 78 to 84 degrees, so the fault would not be caught. The
       calibration-source fault would fail the same way.
     - high
     - The layout script takes every device's size from the cell's SPICE file, and each circuit
       fault's entry rebuilds the layout in its copy (build = "make gds"). The Miller capacitor is
       now 14 x 41.2 um and the fault enters w=1.4.
     - the buffer fault, caught by phase_margin on the extracted buffer in the CI run on df6ddb7
       (8.6 to 11.5 degrees); the calibration-source fault, rebuilt the same way, fails
       calibrated_error in the CI run on 413b731
   * - D2
     - Each ngspice run uses one core, so CI's wall time is set by the longest run and by the
       configurations signed off one after another. The cal bench (13.6 min a corner on the
       schematic) and nine analog configurations in series would have taken CI to about 51 min.
     - medium
     - One analog configuration lists every drawn cell; the cal bench replays only its slots as
       sources (under 0.4 min a corner extracted); an extracted frame run was timed before anything was
       built on the drawn column (2.1 min at tt, alone on the machine).
     - CI run on df6ddb7: 3.7 minutes on 8 cores, longest run the extracted frame bench at ss_cold (2.9 min)
   * - D3
     - The shortened model slot was sized by C n phi_t / I (1.5 us at 1 nA), but a read from reset
       first discharges pd linearly to the log level, about 46 us at 1 nA and ss_cold, and the
       model bench would still agree with itself.
     - medium
     - Each slot is sized as C (vdd + kick - V_log) / I plus four time constants at the slowest
       corner, and the bench checks a 1 nA read in a shortened slot against a full frame.
     - the model bench's slot check (project row slot_check, at most 1 mV at tt and ss_cold). Its
       first run at ss_cold read 6.7 mV apart, because the extracted pd holds 46.5 fF and not
       35 fF; every wait is now 70 fC over the current plus 2 us (72 us at 1 nA), CI run on 413b731
   * - D4
     - With the column drawn and listed, the offset bench runs on the extracted column while row 3
       asks for the schematic under mismatch, and the estimated wire loads are gone.
     - low
     - Row 3 is judged on the extracted column under mismatch, which keeps the device mismatch and
       adds the layout's parasitics; the README keeps the schematic figure from the run on dd12305.
     - offset bench on the extracted column (README)

Review of the landed column
---------------------------

Read at the review of the first landing: every cell, the column top, the rig, the benches, the
sequencer and the measurement script, with a frame's waveforms plotted at tt and two frames run with
test pixels among rows that were all dark or all at 1 uA.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - what was seen
     - severity
     - what follows
     - covered by
   * - L1
     - A bright row's read pulls every unselected pd down by about 180 mV through MSF's gate
       capacitance and back when the column returns. At tt a 30 pA pixel reads 8.2 mV lower among
       rows at 1 uA than among dark rows, 1 nA 0.13 mV.
     - low
     - Inside the binding rows (1 to 100 nA). Measured on the extracted column and given in the
       datasheet as row-to-row crosstalk.
     - make crosstalk on the extracted column (caplux characterisation, section Crosstalk between rows): among rows at 1 uA a 30 pA
       pixel reads 1.1 mV higher, 100 pA 3.6 mV lower (0.045 decade) and 1 nA 0.2 mV lower
   * - L2
     - The reset release kicks a dark pd about 40 to 80 mV above vdd, so the dark output sits about
       32 mV below vref.
     - low
     - The model carries the kick as a term of its own, and the model bench's slot sizing counts it.
     - the model's pixel starts each integration at vdd plus its own kick, fitted from a release in
       the dark; model bench (row model_agreement), CI run on 413b731
   * - L3
     - The architecture gave the d_cosim output delay as 1 us and the longest step as 0.9 us, while
       the rig uses 450 ns and 440 ns.
     - low
     - The architecture now gives 450 ns and 440 ns.
     - reading doc/architecture.md

Review of the complete slice
----------------------------

Read once every row of the specification stood on the extracted slice: the layout and the drawn
cells (rendered, with the metal over each diffusion measured, a net traced and two slices abutted),
the model, the model bench, the calibration library (run on pixels made from Equation 1 of the
LLCMOS paper and on garbled files), the sequencer with its bench (under eight mutations of the RTL)
and its flow, and a CI run on a fresh clone.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - what was seen
     - severity
     - what follows
     - covered by
   * - P1
     - The photodiode lay under a full contact array, li and met1 plates and the pixel's MIM: 0.06
       of its 8 um2 were open to light, a fill factor of 0.03%. Every bench injects the
       photocurrent as a source, so no row could see it.
     - high
     - The junction is open but for one contact at its edge, and the MIM sits over the log load.
       The junction's area was chosen from a table of four drawn candidates (C at pd, dark current
       at 85 C, row 1 at ff_hot, dark_shift); 20 um2 opens 10.4% of the 16 x 12 um pixel.
     - the layout test (open junction, fill factor at least 10%, nothing over the junction box);
       `make gds` prints the fill factor; doc/architecture.md, Pixel, has the table; rows 1 and
       dark_shift in CI
   * - P2
     - 648 um2 of diffusion in the calibration source, 464 in the sink and 245 in the amplifier had
       no metal above them. A few tens of um2 of collecting area near the 3.16 nA mirror would add
       a few % to the calibration current in light.
     - high
     - A vss plate on met5 over the column and the bias cell, open over the sixteen photodiodes
       only and tied to vss in every gap between blocks.
     - the layout test: diffusion outside the photodiodes that no metal covers is 0 um2 in the
       column, the bias cell and the array; the blocks' rows on the re-extracted cells
   * - P3
     - The column line crossed the gates of all 14 mirror units on met2 (about 0.8 fF against
       0.45 pF at the reference), so a column step moved both calibration currents for a few us,
       and the metal over the units differed from unit to unit.
     - medium
     - The column line passes beside the drains, the gates join on a riser beside the sources, and
       no metal under the shield lies over any unit's channel.
     - the layout test (metal over each mirror channel, 0 um2 for every unit, and a known-answer
       case); calibration_ratio and bias_cal_copy on the extracted cells
   * - P4
     - The vs and vr tracks lay over the xvs resistor only, so one of the four resistors had metal
       over it and vr coupled into the middle of the vs resistor.
     - low
     - vs and vr come down over the dummy columns and step over to their heads below the bodies, so
       no wire under the shield lies over any resistor; a substrate tap runs along both sides and
       across the top.
     - pair_offset, buffer_phase_margin and phase_margin on the re-extracted buffer
   * - P5
     - Every bias entered each slice on a stub at its edge into a master of its own, so N columns
       would need 4N bias wires.
     - high for the array
     - A bias cell at the array's left edge holds the four masters and drives a met1 gate line for
       each across every slice; each slice keeps only its slaves, and the calibration source keeps
       its reference unit as a dummy with its drain on vss. A three-column array is drawn by
       abutment.
     - the array's DRC and LVS; rows bias_cal_copy (one slice's ilo against the reference) and
       array_crosstalk (the middle column's dark pixel between its neighbours at 1 uA and dark, at
       most 1 mV); the layout test of the lines' heights
   * - P6
     - A changed device size could place a device outside the slice, and only LVS would see a short.
     - low
     - LVS stands as the guard, and every cell carries its own outline.
     - the layout test: every drawn cell lies inside its own outline
   * - M1
     - calibrated_error runs the library on the model, whose response is the curve the library
       inverts, so it stays near zero. The calibration of the transistors' own reads gated nothing.
     - high
     - A project row on the transistors' calibrated error at every corner, at most 0.1 decade,
       beside the specification's row on the model.
     - row transistor_calibrated_error (model bench)
   * - M2
     - Each pixel's deviation was taken back to volts with its own measured gain, so a pixel whose
       gain read low shrank its own error.
     - medium
     - Deviations are taken to decades with the column's mean measured log gain.
     - the model bench's tests (a pixel whose own gain reads 20% low); caplux_cal's tests
   * - M3
     - caplux_cal stopped a whole image on the first read at a pixel's dark level, accepted files in
       mV, log reads 1 mV apart and a negative dark current, and let an output overwrite an input.
     - medium
     - Reads at or below the dark level map to a documented floor; every parameter is checked
       against plausible ranges and against the column; an output that names an input is refused;
       nothing is written on any error. The datasheet says that the measurements are taken in the
       dark, which frames are discarded, and the units of every column.
     - tests/test_calibration.py; the datasheet's Calibration section
   * - M4
     - The datasheet said that the model predicts, while it interpolates between its fit currents
       of 1.78 and 56.2 nA.
     - low
     - The datasheet says interpolates.
     - reading doc/datasheet.md
   * - S1
     - The sequencer bench treated mode codes 5 to 7 as calibration frames and never drove them, so
       an RTL without its clamp to image passed.
     - medium
     - The bench clamps as the RTL does and drives each of 5, 6 and 7 once.
     - sequencer_bench (a mutation without the clamp gives 244 errors)
   * - S2
     - An output decoded after its flip-flop would glitch on a row line in silicon, and a zero-delay
       bench cannot see it.
     - medium
     - The flow script traces every output port back to its own flip-flop through buffers only and
       prints the count of outputs that are not.
     - row sequencer_registered_outputs (0), with a known-answer test of the trace
   * - S3
     - Inputs had a 100 ns delay and no minimum; with 0 ns, reset to a flip-flop's removal was -0.39
       ns at the fast corner. Reset had no synchroniser.
     - medium
     - Minimum input and output delays, and a two-flip-flop reset synchroniser (asynchronous assert,
       synchronous release).
     - sequencer_hold and sequencer_hold_margin; the sequencer bench's reset test
   * - S4
     - cal_en fell on the same edge as SHS in the log modes, and cal_pre rose on the edge on which
       cal_en fell, so level-shifter skew set which switch moved first.
     - medium
     - SHS falls a cycle before cal_en, and cal_pre rises a cycle after cal_en falls; the slot
       tables, the rig's replayed slots and the model bench follow.
     - sequencer_bench (a mutation with cal_en falling with SHS gives 140 errors); cal_ratio
   * - S5
     - Hold slack with the derate was 0.075 ns at the fast corner, under the flow's own 0.1 ns
       margin, and the logs showed only the two figures.
     - low
     - The derate is in the constraints, so the flow repairs against it; each slack log names its
       worst path, derated and not.
     - row sequencer_hold_margin (at least 0.1 ns)
   * - T1
     - The unit tests left 33 temporary folders behind in every run.
     - low
     - Every test removes what it makes.
     - running make test with TMPDIR set to an empty folder leaves it empty
   * - B1
     - CI took 51 minutes on a fresh clone on a second machine of the same kind (20 on the first);
       the calibration-source fault reran all six model runs for 32 of them.
     - medium
     - New rows are short runs (the array bench is one row slot of about a minute of CPU a corner),
       and a new whole frame joins CI only once it is timed.
     - CI's wall time and longest run, given with each landing

Review of the plan after the specification
------------------------------------------

Read before the work after the specification: the array-ready slice, the column converter, the
modes and the dark level, and the verification budget, worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - Q1
     - In the log calibration modes valid lasts 7.5 us, and a 10-bit conversion at 32 MHz takes
       32 us, so the log reads that give each pixel its gain and offset could not be converted.
     - high
     - The conversion of row i runs from its deselect to the next row's SHS, 99 cycles in every
       mode.
     - not built: it belongs to the column converter, which comes after the modes
   * - Q2
     - Lowering vlog by 0.5 V puts out above the ramp's top at ss_cold and the bright column under
       the sink's compliance.
     - high
     - vlog stays tied to vdd, and the integration time is the mode that moves the transition.
     - not built: it belongs to the exposure mode and the converter, which come next
   * - Q3
     - A 32 MHz count driven from the analog side would add 8 to 16 times a frame's time points.
     - high for CI
     - The count runs inside the logic simulation, and one converted frame is timed before anything
       is built on it.
     - not built: it belongs to the column converter
   * - Q4
     - A 10% fill factor raises C at pd to about 58 fF at ss_cold, past the model bench's fixed wait
       of 70 fC over the current, and a C much larger would leave the log injection short in its
       40 us.
     - medium
     - The model bench measures C at pd, the fall to the log level and n phi_t in a short run of
       its own and sizes every wait from them; C stays under 90 fF at ss_cold (56.8 fF drawn).
     - row slot_check at tt and ss_cold; cal_ratio; transistor_calibrated_error
   * - Q5
     - Row r's shutter release falls in the previous frame whenever r is below the exposure over
       126, so an exposure raised at a frame's start integrates half the rows for the old time.
     - medium
     - The exposure register is double-buffered and applied by the shutter pointer one frame ahead.
     - not built: it belongs to the exposure mode, which comes next

Review of the array-ready slice
-------------------------------

Read when the array-ready slice had landed (main at b9dab5e): the drawn pixel and array were read as
an image-sensor designer reads them, with measurements on the GDS, and the calibration was run on
pixels synthesised from Equation 1 of the LLCMOS paper with the .noise estimate's read noise added.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - A1
     - Among rows at 1 uA the column fell to 0.81 V, and every darker unselected pixel's
       drain-selected follower formed a channel that coupled the swing into its pd: a 100 pA pixel
       read 0.072 decade low and a 63 pA pixel 8.2 mV low. It depends on the scene, so no
       calibration removes it.
     - high
     - The row select moved into the follower's source as the kit's native 5 V nfet (1/0.9), so a
       column swing no longer reaches an unselected follower's channel; the select bench holds an
       unselected select off with the column at its lowest and parked, at every corner.
     - rows row_crosstalk_first and row_crosstalk_second (at most 1 mV, with the null row) in CI;
       the crosstalk sweep at three corners before and after the move (make crosstalk); the select
       bench's rows in the drawn blocks' configuration
   * - A2
     - The pixel was 16 x 12 um with its opening off centre, a 4:3 sampling grid that an image
       must be resampled from.
     - medium
     - The pixel is 16 x 16 um with the junction centred and every other device around it.
     - the layout test's pitch and opening-centre check (printed by make gds)
   * - A3
     - Light under the opening reached other nodes' junctions: the row below's log load 1.62 um
       away, the column line 0.60 um, cal 1.93 um.
     - high
     - Every n+ diffusion of another node keeps at least 3 um from the opening (cal 3.22 um, the
       follower's source 3.58 um, col 4.62 um, a neighbour's pd 5.03 um).
     - the layout test's distances, taken from the drawn cell's own nets (printed by make gds)
   * - A4
     - The array's met5 plate stopped at the bias cell's top edge and left 3066 um2 of bare
       silicon 1.6 um from column 0's junctions, which the diffusion check could not see.
     - high
     - The bias cell runs the column's full height under the plate, and the layout test measures
       the open met5 in every outline, which must be the openings alone.
     - the layout test's open-met5 checks on the pixel, the column, the bias cell and the array
   * - A5
     - vdd, vlog and vss crossed no slice edge, so LVS joined the slices' pieces by name and a
       slice whose vlog was left open still passed.
     - medium
     - Every pixel carries vss, vdd and vlog on met4 straps from edge to edge, and the bias cell
       meets the vss and vdd straps on its rails; the array labels each supply once.
     - the array's LVS with no name joined (it fails with the bias cell's straps left out)
   * - A6
     - The met5 opening equalled the junction and lay 5.37 um above it, so oblique light at 10 to
       20 degrees partly missed the junction.
     - low
     - The opening still equals the junction: an inset of 0.3 um each side would buy about 3
       degrees of acceptance for a fill factor of 12.5% instead of 15.2%. The datasheet states the
       opening, the junction and the estimate.
     - reading (the datasheet's Pixel section)
   * - A7
     - One frame of each calibration measurement with the .noise estimate's read noise left 0.036
       to 0.055 decade of calibrated error on synthetic pixels, while the model's silent reads gave
       5e-6.
     - medium
     - Seeded read noise at the rms of a .noise run made in the model bench at its own corner on
       every read of the model and of the transistors; caplux_cal averages N frames and refuses
       frames that disagree; the rows are judged at N = 8.
     - calibrated_error and transistor_calibrated_error with noise on; caplux_cal's frame tests;
       the datasheet's table of the error against N
   * - A8
     - The datasheet gave idark as about -1.1 pA at tt, while the shipped files held -2.43 to
       -2.80 pA.
     - low
     - The sentence follows the shipped files.
     - reading

Review of the plan for the pixel for an array
---------------------------------------------

Read before the pixel for an array was drawn, with single-device operating points of a 1/0.9
native select at the corners. Its findings keep that review's own labels, N1 to N4, which are not
the third review's N1 to N5 above.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - N1
     - Crosstalk decks at ngspice's default charge tolerance read -0.44 to +1.50 mV in the linear
       range, where the true figure is about 0, against a 1 mV limit.
     - serious
     - chgtol = 1e-17 and a null row. Building the row showed that the default relative tolerance
       also moves a pixel at the bend by 1.6 mV, so the crosstalk decks run at reltol = 1e-4 too.
     - row row_crosstalk_null (at most 0.1 mV)
   * - N2
     - With the larger C at pd a 63 pA pixel ends on the bend, so test currents fixed at 63 and
       100 pA would miss the worst case.
     - minor
     - The test pixels sit at the first two 0.2-decade points above the bend of the new pixel's
       sweep (100 and 158 pA at 62 fF); pd's coupling to col is 0.27 fF in the extraction.
     - rows row_crosstalk_first and row_crosstalk_second
   * - N3
     - While the sequencer was in reset park_n was inactive, the column fell towards 0 V and every
       native select conducted (35 nA at tt and 430 nA at ff_hot in the review's deck).
     - minor
     - park_n is asserted while reset is.
     - the sequencer's reset test (row sequencer_bench)
   * - N4
     - 0.7 fF/um2 is the tt figure; at ss_cold a 40 um2 junction gives about 74 fF, close to the
       83 fF at which the model bench's wait fills its window.
     - minor
     - The diode table gives C at ss_cold for every candidate; the chosen pixel has 70.1 fF there.
     - row slot_check; the diode table in the architecture document

Read of the documents after the pixel for an array
--------------------------------------------------

Read once the pixel for an array had landed (main at aa2bde9): the power figures against the
frame bench that gives them, and the note on temperature and calibration.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - Power figures named no scene, though every lit pixel draws from vdd; calibration seemed to
       hold over temperature but for 0.3% gain per kelvin.
     - low
     - Each power figure names its scene; calibrate at operating temperature and supply.
     - reading
