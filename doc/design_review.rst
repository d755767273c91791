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
     - make crosstalk on the extracted column (doc/characterisation.md): among rows at 1 uA a 30 pA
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
