# caplux architecture

caplux is one column of a linear-logarithmic image sensor in SKY130, built from the 5 V g5v0d10v5 devices on a 3.0 to 3.6 V supply. Sixteen pixels share a column line. Each pixel integrates its photocurrent on its own diode capacitance for 1 ms and, once the diode has fallen far enough, hands the current to a subthreshold load. The output is therefore linear from 1 pA to a few tens of pA and logarithmic up to 1 uA. A delta-reset sampling pair and a unity-gain difference buffer turn each pixel into a buffered voltage. A calibration source can inject two known currents into any pixel, so that each pixel's log gain and offset can be measured electrically.

## Signal path

```
              vdd   vlog     vdd
               |     |        |
     rst_n --o MRST  MLOG    MSF drain
               |     |        |
  pd (Iph) ----+-----+--- gate MSF source -- MSEL (native) --+-- col --+------------+----------------+
               |     |                          | sel         (16 pixels)          |                |
              DPD   MCAL -- cal                                            column_sink      sampling_pair
              CPD    |     |                                               (cascoded)    SHS  C_S  PSF -- vs --+
               |  cal_en   |                                                             SHR  C_R  PSF -- vr --+-- buffer -- out -- 2 pF
              vss          |                                                                                    |
                calibration_source  <-- bias_cal                                                               vref
                1 : 10, cal_lo / cal_hi, MPRE holds cal

  sequencer (RTL, 1.8 V) --> 54 level shifters (1.8 V to vdd) --> rst_n[i] sel[i] cal_en[i] park shs shs_n shr shr_n cal_lo cal_hi cal_pre
  bias cell (array's left edge) --> bias_sink bias_sample bias_buffer bias_cal, gate lines across every slice
```

A frame reads the rows in turn. Selecting row i connects its source follower to the column line, and the S branch tracks the column until SHS opens. The pixel is then reset to the full supply, and the R branch samples the column while reset is still on, because a bright pixel discharges by volts within a microsecond of release. Releasing reset starts the next 1 ms integration. The buffer gives out = vref + vr - vs, which rises with light from vref in the dark.

The row select is a native 5 V nfet (nfet_05v0_nvt) in the follower's source, and the follower's drain goes straight to vdd. The select used to be a pfet in the follower's drain, because an nfet_g5v0d10v5 in the source would need its gate about 1.4 V above a column at the reset level, which a 3.0 V supply can't give. That left every unselected follower tied to the column through its source. Among rows at 1 uA the column falls to 0.81 V, and the follower of a darker unselected pixel, whose gate sits higher, then forms a channel that couples the column's swing into its pd through its gate capacitance. A pixel just above the bend read several mV low among bright rows (figures below), an error that depends on the scene, so no calibration can remove it. With the select in the source, an unselected follower only sees its own source node, which the off select keeps away from the column. The native device's threshold is close to 0 V, so with its gate at vdd it passes the reset column (1.51 V at ss_cold) with room to spare, and with its gate at vss it stays off down to the lowest column, the 1 uA level (0.43 V at ss_cold). The select bench measures both ends on the extracted pixel (see Pixel).

The crosstalk decks (sim/characterisation.toml, test pixels swept over the bend among dark and among bright rows) show the change on the extracted column at every corner. With the drain select a pixel read 7.9 mV low at 63 pA and 4.1 mV (0.071 decade) low at 100 pA among bright rows at tt, and 0.117 decade low at 63 pA at ff_hot (`make crosstalk` on commit 703c3ec). With the source select every point from 10 pA to 1.58 nA reads within 0.21 mV, at most 0.005 decade, at tt, ss_cold and ff_hot (`make crosstalk` on commit 0c2bcab; caplux characterisation, section Crosstalk between rows). Both sweeps ran at a charge tolerance of 10 aC and a relative tolerance of 1e-4: at the default relative tolerance the source-selected pixel read up to 1.6 mV high at the bend, which the tighter run showed to be the solver's (Design failures, section Crosstalk at the default relative tolerance).

Whenever no row is selected, a dummy row (a pixel held in reset, selected by park) holds the column at the reset level. Without it the sink pulls the idle column to 0 V. A native select at Vgs = 0 then conducts (36 nA at tt and 415 nA at ff_hot in the select bench, more than the sink takes in all), every follower's channel forms, and selecting a row returns that charge to its pd, which a pixel in the log region below a few nA can't shed before SHS. The same holds while the sequencer is in reset, so park must stay asserted then too.

## Blocks and ports

Each block is one hand-written subcircuit in cells/. The column top (cells/column.spice) holds the 16 pixels, a dummy row at each end and the four column blocks, and takes its control lines at vdd level and its biases as four gate lines; it is drawn, so its wiring comes from the extraction. The top dummy row is the same pixel in the same orientation, held in reset with its switch off and never selected, so it has no port; it makes both ends of the array dummies and can later serve as a black reference row. The masters of the four biases sit in the bias cell (cells/bias.spice), which benches place beside the column or the block under test, as it would sit at the array's left edge (see Biases across the array). The 54 level shifters sit in a bank of their own (cells/shifter_bank.spice), which every bench places between the sequencer and the column: in an array the row lines and the column controls are shared by every column, so their shifters belong to the periphery. The sequencer's selects and park_n stay active low, as the logic and the model have them, and the bank takes each of them from its shifter's complementary output, so the column's select lines are active high. Benches include both. The column is a listed cell with its layout; the bank is not, and its level shifters are the drawn level_shifter cell.

| cell | ports | content and first-cut sizing intent |
|---|---|---|
| pixel | vdd vss vlog pd col cal rst_n sel cal_en | MRST pfet reset to vdd, at most 3 kOhm at ss_cold so 1 uA sags the reset level by no more than 3 mV; MLOG nfet at L of 1 um or more, gate vlog (the bench ties it to vdd); MSF nfet follower at L of 1 um or more, drain on vdd; MSEL native nfet_05v0_nvt select (1/0.9) in the follower's source, gate sel active high; MCAL nfet injection switch, drawn equal to MPRE; DPD diode_pw2nd_05v5 of 39.06 um2, centred and open to light, and a 2.5 x 2.5 um cap_mim_m3_1 beside it, about 62 fF at pd in all (see Pixel), with every junction area given |
| column_sink | vdd col bias vss | wide-swing cascoded nfet sink, 3 uA, three copies of the bias cell's 1 uA master stack on the bias line; compliance at most 0.25 V at ss_cold |
| calibration_source | vdd vss cal bias cal_lo cal_hi cal_pre | subthreshold nfet mirror on the bias line, common centroid, 1 unit to ilo, 10 units to ihi, and the reference unit kept in the row as a dummy with its drain on vss. cal_lo and cal_hi steer ilo or ihi onto cal; an idle branch runs into a replica load (an nfet from vdd with its gate at vdd, equal to MPRE) that holds its drain at the working level. MPRE, an nfet from vdd to cal drawn equal to MCAL with its gate on cal_pre, carries the selected current whenever no pixel is injecting, so cal sits at the level at which MCAL will conduct that current. The bias cell's reference is 3.16 nA, so the cal currents are 3.16 and 31.6 nA |
| sampling_pair | vdd vss col shs shs_n shr shr_n bias vs vr | two transmission gates, two cap_mim_m3_1 of about 0.5 pF, two pfet followers (20/0.5, so vr stays over 0.3 V below vdd at ss_cold) each in its own n-well tied to its source, 6 uA each, six copies of the bias cell's 1 uA master |
| buffer | vdd vss vs vr vref bias out | two-stage Miller amplifier, nfet input pair (the input common mode is about 2.1 V), pfet common-source output, MIM Miller cap and nulling resistor; four equal res_high_po resistors of about 200 kOhm, no wider than 0.69 um so their own capacitance stays small at the summing node, set out = vref + vr - vs |
| level_shifter | vdd vddl vss in out out_n | cross-coupled pfet load with nfet pull-downs, input at the 1.8 V logic level, both outputs at vdd level; one for each control line |
| bias | vdd vss bias_sink bias_sample bias_buffer bias_cal | the four masters, each one unit of its slaves and diode-connected on its line, with a decoupling MIM on each line; one cell for the whole array |

The column's ports, in order:

| ports | what they are |
|---|---|
| vdd, vss | supplies |
| vlog | gate of every MLOG (the bench ties it to vdd) |
| vref | output reference, vdd/2 |
| bias_sink, bias_sample, bias_buffer, bias_cal | the bias cell's gate lines |
| out | buffered output, loaded with 2 pF |
| pd0 to pd15 | each pixel's photodiode node, where the bench's photocurrent enters |
| rst_n0 to rst_n15, sel0 to sel15, cal_en0 to cal_en15 | row lines at vdd level; the selects are active high |
| shs, shs_n, shr, shr_n, cal_lo, cal_hi, cal_pre, park | shared controls at vdd level; park selects the bottom dummy row and is active high |

The bench supplies vdd, vddl, vlog, vref = vdd/2, the bias cell's four reference currents (from sources on the same vdd, so they count in the column's power), the 16 photocurrents at pd (a current source beside the kit's diode) and the 2 pF load. Every bias is a bench current into a diode-connected master, so no block is self-biased and there is no start-up row.

## Biases across the array

The four biases are shared by every column of an array, as the row lines are. The bias cell stands at the array's left edge and holds the masters, and each slice keeps only its slaves. Each master drives a gate line on met1 that crosses every block at a fixed height, from x = 0 to the pitch, so slices abut side by side and the bias cell abuts the leftmost slice's left edge. An array of N columns then takes four bias wires, not 4N.

| line | master | reference current | slaves in each slice | where it crosses the slice | MIM in the bias cell |
|---|---|---|---|---|---|
| bias_sink | 4/4 under a 32/2 cascode, diode-connected at the top | 1 uA into the line | three copies of the stack, 3 uA | on the cascodes' gate bars | 11.5 x 42 um to vss, about 1 pF |
| bias_sample | 14/2 pfet | 1 uA out of the line | six 14/2 fingers in each load, 6 uA a follower | on the lowest load row's gate bar | 11.5 x 42 um to vdd, about 1 pF |
| bias_buffer | 4/2 | 2 uA into the line | two units in the tail, eight in the output sink | between the tail's and the output sink's gate bars | 11.5 x 17 um to vss, about 0.4 pF |
| bias_cal | 4/10 between two dummies | 3.16 nA into the line | one unit to ilo, ten to ihi | at the calibration source's bottom edge, below the mirror | 11.5 x 72 um to vss, about 1.7 pF |

Each master is one unit of its slaves, drawn as they are, and is placed at its line's height, level with its slaves. layout/column.py works the heights out from the blocks as drawn (bias_frame), and the bias cell is drawn to them, so a block that grows moves its master with it. The sink needs a single line because every gate of its wide-swing cascode sits on one node: the lower devices run in triode under cascodes of sixteen times their W/L.

The calibration line is the weak one. Its master runs at 3.16 nA with a gm of about 55 nS, and each slice hangs twelve 4/10 gates on the line, about 0.95 pF in weak inversion (an operating point of one unit at tt), so the line's time constant is about 17 us for each slice it crosses. Each line carries a MIM in the bias cell of about twice one slice's gate load, from the line to its slaves' source rail, so a charge coupled onto the line in one slice moves it a third as far as it would move the slice's gates alone. On the calibration line this brings the time constant to about 50 us with one slice and about 85 us with three, paid once after power-up. A 10% step of the reference on the extracted bias cell with one and with three calibration sources, run once outside CI at the three corners, settled with time constants of 42 to 50 us and of 71 to 88 us. The MIM's top plate is the line, so its bottom plate shields the line from the substrate.

In each slice the reference unit stays in its place at the centre of the common-centroid row, with its gate on the line and its drain on vss. Left diode-connected on a shared line, every slice's reference unit would take a share of the 3.16 nA, 0.79 nA a column in a three-slice array. The bias bench checks the copy in one slice against the reference (row bias_cal_copy); with the reference unit left diode-connected it would read about 0.5. The column-to-column spread of the calibration currents comes from the slaves' mismatch against a master in another place and is common to every pixel of a column, about 1% (0.005 decade).

## The three-column array

The array cell (cells/array.spice, layout/array.py) places the bias cell and three slices side by side with no wiring of its own. The bias lines, the row lines, the column controls, vref, the met5 shield and the pixels' met4 supply straps join across the edges. Each pixel carries vss, vdd and vlog on straps from edge to edge, and the bias cell meets the vss and vdd straps of every pixel row on its own rails, so the three slices and the bias cell share one vdd, one vss and one vlog by abutment alone. The array labels each supply once, on the leftmost slice, and passes both DRC decks and LVS with no name joined; with the bias cell's straps left out, LVS finds the bias cell's vdd a net of its own.

The bias cell is as tall as the column, so the met5 plate covers the array's whole outline and is open over the 48 photodiodes alone. Beside the pixels the bias cell holds nothing but its vss and vdd rails on met2, which run its whole height, the plate, and at every pixel row a met4 strap from each rail to its right edge, where the leftmost slice's vss and vdd straps end; each strap meets its rail through a via stack. vlog's strap ends at the slice's edge. The row lines therefore reach column 0 from the array's left edge on met3 over the bias cell, drawn by the periphery that drives them.

The array bench (benches/array.sp) asks whether a column sees its neighbours. Row 8 is reset in one image slot and read in the three that follow, each after the same 55 us of integration. The middle column's pixel stays dark, and its two neighbours' pixels in the same row are dark for the first two reads and at 1 uA for the third, so the third read sees both neighbouring columns swing by about 1 V at the select, the reset and the release. Row array_crosstalk holds the change of the middle column's output between the second and third reads to 1 mV, row array_null holds the first two reads, with the same dark neighbours, within 0.1 mV of each other, which shows the solver's floor beside the figure, and row array_neighbour_swing (at least 500 mV) shows that the bench lit the neighbours. A dark pd just out of reset floats, so the bench tightens ngspice's charge tolerance (Design failures, section Charge tolerance on a floating pd). One run takes about a minute of CPU.

## Pixel

The pixel is 16 x 16 um, one cell in one orientation for all 18 rows, with its photodiode in the middle and every other device around it. The photodiode is the n+ junction of a diode_pw2nd_05v5, 6.25 x 6.25 um (39.06 um2), centred on the pixel, so the openings of an array sit on a square 16 um grid. Nothing lies over the junction but one contact at its top edge, whose li runs up to pd's met1 line just above the junction, and the thick-oxide marker keeps 0.3 um away from it. The layout measures 39.01 um2 of open junction in the 256 um2 outline (`make gds`), a fill factor of 15.2%. The cell gives the junction's diffusion box as sheet.junction, and the column cuts its met5 opening exactly over it.

The devices sit in the bands around the junction:

| where | what |
|---|---|
| above | MLOG, three fingers of 3.335 um with vdd and pd regions in turn and the gates joined on a bar above; pd's met1 line runs between it and the junction, from the reset drain to pd's riser |
| along the bottom edge | MSF as two fingers of 1 um and MSEL on one diffusion 1 um tall (col, select, source, follower, vdd, follower, source), the two source ends joined on met2, the drain taken to vdd on met3 |
| top right corner | MCAL, pd on the side of the junction and cal on the far side |
| right | MRST in an n-well of its own with its n-tap under the vdd track |
| left | the vss track over a substrate tap, the col track, the 2.5 x 2.5 um MIM with its bottom plate on the vss track, and pd's met2 riser from the follower's gates up to the pd line and the met3 island that takes the MIM's top plate down to pd |

The row lines (rst_n, sel and cal_en) cross the pixel on met3, each at the height of the gate contact that it drives, and vss, vdd and vlog cross it on met4 straps, all clear of the junction. col runs in the left band and cal in the right one, so that a column swing doesn't reach the cal line, which only a 3.16 nA follower holds (see Design failures, Layout).

Light that lands beside the junction must not reach another node, so no n+ diffusion of another node lies within 3 um of the opening. The layout test finds the net of every n+ region of the pixel from its contacts and wiring (layout/coverage.py, with KLayout's netlist extraction), and measures from the opening to each node's nearest region, in the pixel itself and in copies of it one pitch away on every side. pd's own diffusion and vdd's don't count, and neither does the reset pfet, whose drain on pd is p+ in a vdd well. No guard ring is needed.

| node | distance from the opening |
|---|---|
| cal (MCAL) | 3.22 um |
| the follower's source (no label) | 3.58 um |
| col (MSEL) | 4.62 um |
| a neighbouring pixel's pd | 5.03 um |
| a neighbouring pixel's follower source, cal and col | 5.18, 5.31 and 5.95 um |

The met5 opening equals the junction. An opening set inside the junction would keep oblique light on it, but for a given junction it only takes light away. The shield lies 5.37 um above the junction, so an inset of 0.3 um holds the whole beam on the junction only up to about 3 degrees, while it would take the fill factor from 15.2% to 12.5%. Light that comes in further off the normal lands beside the junction, where only pd's and vdd's diffusions lie within 3 um, so it adds to the pixel's own signal or goes to vdd. The angle response and the optical crosstalk are estimates, not simulations.

pd couples to col by 0.27 fF in the extraction (`signoff extract signoff/caplux_layout.toml pixel` on commit d26c0dd, and the same for each pixel in the column's), against the project's bar of about 1.2 fF.

A larger junction collects more light but leaks more, and without its MIM the pixel's C falls, which lets the dark current move a dark pixel further in 1 ms. The pixel_diode bench (sim/characterisation.toml) holds one extracted pixel unselected, with the column at 1.5 V, and measures C at pd from the time that 1 nA takes to discharge it from 0.1 V to 0.6 V below vdd, and the dark current from the droop of a dark pd over the 200 us after its release. We drew three square junctions centred in the same pixel, with and without the MIM, changing only the diode's area and perimeter and the MIM in cells/pixel.spice. Row 1's figure comes from the frame bench at ff_hot and dark_shift from the dark bench at tt. The fill factor is the open junction over the 256 um2 outline.

| junction | MIM | open junction | fill factor | C at pd, tt | C at pd, ss_cold | dark current at pd, 85 C (tt, 3.3 V) | least slope, ff_hot (row 1, at least 20) | dark_shift, tt (stretch, at most 20) |
|---|---|---|---|---|---|---|---|---|
| 36.00 um2 | none | 35.95 um2 | 14.0% | 44.6 fF | 49.3 fF | 26.5 pA | 40.3 mV/decade | 439 mV |
| 39.06 um2 | none | 39.01 um2 | 15.2% | 46.7 fF | 51.7 fF | 28.2 pA | 39.9 mV/decade | 446 mV |
| 42.25 um2 | none | 41.87 um2 | 16.4% | 48.9 fF | 54.3 fF | 29.9 pA | 39.7 mV/decade | 452 mV |
| 39.06 um2 | 2.5 x 2.5 um | 39.01 um2 | 15.2% | 62.3 fF | 70.1 fF | 28.1 pA | 48.4 mV/decade | 332 mV |
| 42.25 um2 | 2.5 x 2.5 um | 41.87 um2 | 16.4% | 64.5 fF | 72.7 fF | 29.8 pA | 47.4 mV/decade | 340 mV |

Every row is `signoff sim sim/characterisation.toml pixel_diode --corner tt,ss_cold -j 1` and the same with `--corner tt --at temp=85`, `signoff sim signoff/caplux.toml frame --corner ff_hot` and `signoff sim signoff/caplux.toml dark --corner tt`, each on a copy of commit d26c0dd with only the diode and the MIM changed (and the layout redrawn from it); the 39.06 um2 junction with its MIM is d26c0dd itself. At 42.25 um2 the vlog track covers 0.05 um of the junction's right edge, so that pixel would need its vlog track moved. The dark current grows by about 0.55 pA for each um2 of junction on top of about 6.7 pA from the rest of the node.

We took 39.06 um2 with the MIM: the smallest square junction that opens 15% of the pixel. Without the MIM, C at pd is 47 fF at tt and 40 fF at ff_hot, so the 28 pA of dark current at 85 C takes a dark pd 0.62 V down in 1 ms at ff_hot, and row 1's least slope there falls to about 40 mV/decade at the bend between 16 and 40 pA. The MIM brings C to 62 fF at tt and 70 fF at ss_cold, 13 fF under the 83 fF at which the model bench's wait fills its 45 us window (the 3.16 nA log injection's own limit is 90 fF). The dark pd then stays 0.45 V down at ff_hot, row 1's least slope is the darkest interval, 1 to 2.5 pA, at 48 mV/decade, and dark_shift falls from 446 to 332 mV. The 42.25 um2 junction would add 1.2 points of fill factor for 1.7 pA more dark current and 8 mV more dark_shift. dark_shift stays unmet; the old pixel, with 20 um2 and 52 fF, read 276 mV.

The select bench (signoff/caplux_layout.toml) puts two extracted pixels on one column with the extracted sink and sampling pair. One is read, at 1 uA in its log range (the lowest column) or held in reset (the parked column). The other is unselected and in reset, so its pd and its follower's source sit as high as they ever do, which gives its select the most drain voltage, and a 0 V source in its col terminal measures the current through its select. Its rows are the project's own, at every corner:

| row (the project's own) | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| select_off_low | current through the unselected select, the other pixel at 1 uA | at most 5 pA | 0.002 pA | 0.0004 pA | 0.17 pA |
| select_off_parked | the same, the other pixel in reset | at most 5 pA | 0.003 pA | 0.002 pA | 0.17 pA |
| bright_column | column level with a pixel at 1 uA selected | at least 0.25 V, the sink's compliance | 0.78 V | 0.43 V | 1.13 V |
| reset_headroom | vdd less vr with the selected pixel in reset | at least 0.2 V, for the sampling pair's pfet load | 0.54 V | 0.39 V | 0.68 V |

The reset column itself sits at 1.83, 1.51 and 2.16 V. The figures are `signoff sim signoff/caplux_layout.toml select --corner tt,ss_cold,ff_hot -j 1` on commit 87871a2.

Current through an unselected select comes from vdd through the follower, not from pd, so it doesn't discharge the pixel. It only takes a share of the sink's 3 uA from the read pixel: the seventeen other pixels of the column at the 5 pA bar would take 85 pA, which moves the read follower's source by a few microvolts. The bar is kept at a few pA so that it catches a select that is not really off, which takes nanoamperes (with the column at 0 V, where the select's Vgs is 0, the bench reads 36 nA at tt, 0.48 nA at ss_cold and 415 nA at ff_hot).

## Control lines

The sequencer is standard-cell logic on 1.8 V (sky130hd), while every switch of the column needs its gate at vdd. Each control line therefore passes through a level shifter in the bank between the sequencer and the column. The benches drive the level shifters' inputs from the sequencer through bridges at the logic level (5 ns edges, series resistance), so a line that the logic cannot switch fails in the benches as it would in silicon. The logic supply vddl follows the analog corner (1.8 V at tt, scaled with vdd, so 1.64 V at ss_cold and 1.96 V at ff_hot). shs_n and shr_n are the level shifters' complementary outputs, so each transmission gate gets both phases from one cross-coupled pair. The selects and park are active low in the logic and active high at the column, because the native select is an nfet; their shifters drive the column from the complementary output, so the sequencer, its bench and the model keep sel_n and park_n.

| logic line | column line | active at the column | drives |
|---|---|---|---|
| rst_n[15:0] | rst_n0 to rst_n15 | low | MRST of row i |
| sel_n[15:0] | sel0 to sel15 | high | MSEL of row i |
| park_n | park | high | MSEL of the bottom dummy row, whenever no row is selected |
| cal_en[15:0] | cal_en0 to cal_en15 | high | MCAL of row i |
| shs, shr | shs, shs_n, shr, shr_n | high (shs, shr) | sampling pair switches |
| cal_lo, cal_hi | cal_lo, cal_hi | high | steer ilo or ihi onto cal |
| cal_pre | cal_pre | high | MPRE, which holds cal |

The top dummy row's select is tied to vss, so it is never selected.

While its reset is asserted the sequencer drives every line inactive except park_n: no row selected, no pixel in reset, no injection, both sampling switches open, cal_pre low, cal_lo and cal_hi low, and park_n low, so that the dummy row holds the column at the reset level. Left unparked, the sink would pull the column to 0 V, where each unselected native select conducts (see Signal path). Reset reaches the registers through a two-flip-flop synchroniser, so the lines go to these levels as soon as reset is asserted, and its release reaches every register on the same clock edge, two edges after the release.

## Sequencer

The sequencer (rtl/sequencer.sv) runs at 2 MHz. A row slot is 126 cycles, a frame 2016 cycles, and in image mode the integration from reset release to the end of SHS is exactly 2000 cycles (1.000 ms). A new mode takes effect at a frame boundary, and codes 5 to 7 read as image. The third clock edge after the release of reset starts the first frame at row 0. Every output comes from a flip-flop of its own, so no decoding can glitch a line.

| cycle of the slot | image mode (mode 0) |
|---|---|
| 0 | sel_n[i] low, shs high |
| 10 | shs low (the signal is held, 5 us after select) |
| 11 | rst_n[i] low, shr high |
| 21 | shr low, reset still on |
| 26 | rst_n[i] high, integration starts |
| 27 to 125 | sel_n[i] high, valid high |

The current select is high for the whole frame: cal_hi in log high mode, cal_lo in every other mode. cal_pre is high except from cycle 2 of a calibration slot to a cycle after the end of its injection (cycle 96 in the log modes, cycle 5 + L in the linear modes), so MPRE holds cal at the level at which MCAL will carry the selected current and never shares the current with MCAL during an injection. In the log modes SHS falls a cycle before cal_en, and in every calibration mode cal_en falls a cycle before cal_pre rises, because on one clock edge the level shifters' skew (up to 10 ns) would decide which switch moves first.

| cycle of the slot | log low and log high (modes 1, 2) | linear 4 and 12 (modes 3, 4, injection length L = 4 or 12) |
|---|---|---|
| 0 | rst_n[i] low, cal_en[i] high | rst_n[i] low, cal_en[i] high |
| 2 | cal_pre low, so MCAL carries the whole current from the reset pd | cal_pre low |
| 4 | rst_n[i] high, injection starts | rst_n[i] high, injection starts |
| 4 + L | | cal_en[i] low, injection ends |
| 5 + L | | cal_pre high |
| read | the image slot from cycle 84 | the image slot from cycle 20 |
| 94 | SHS low, the signal is held with the current still on | |
| 95 | cal_en[i] low, injection ends (with the reset of the read) | |
| 96 | cal_pre high | |
| valid | 111 to 125 | 47 to 125 |

In the log modes the injection runs from the release at cycle 4 and is held until a cycle after SHS falls, because MLOG recharges a released pd towards the dark level within a microsecond; the signal sample ends 90 cycles (45 us) after the release. The two linear modes read at the same cycle, so the dark integration and the charge that the switches inject are equal in both and cancel in their difference. The frame that ends a run of calibration frames primes the pixels and is discarded, as is the first frame after reset. Frames of one calibration mode may follow each other with nothing between them, because each slot resets its row before it injects. The four measurements are a dark frame (Idark), the two linear injections (the conversion gain), and the two log injections (log gain and offset).

## Budgets

Headroom is tightest at ss_cold (ss, 3.0 V, -40 C). The nfet threshold there is about 0.9 V and grows by 0.3 to 0.45 V with the source at 1.5 V above the substrate.

| node at ss_cold | bright end (1 uA) | dark end (reset) | needs |
|---|---|---|---|
| pd | 1.64 V | 3.00 V | |
| col | 0.43 V | 1.51 V | sink at least 0.25 V (rows bright_column and reset_headroom, select bench) |
| vs, vr | about 1.65 V | 2.68 V | pfet load at least 0.2 V below vdd |
| out | about 2.5 V | 1.50 V | 0.2 V from either rail |

The kit's nfet_g5v0d10v5 card keeps weak inversion on BSIM4's half-slope branch, so its subthreshold swing is well over 100 mV/decade. A single MLOG (10/1, gate at 3.3 V, tt, 27 C) moves its source 91 mV/decade from 1 nA to 1 uA. With a follower gain of about 0.8, 0.98 from the pfet follower and 0.97 from the loaded resistor network, the output log slope is about 70 mV/decade. The binding limit of row log_slope is its ceiling of 85, and nothing in the chain may add gain.

The linear range at tt runs from 3.3 V down to the log level near 2.35 V, so with 62 fF at pd the transition sits near 60 pA. The diode's leakage rises about 150 times from 30 C to 85 C, which sets the junction's size (see Pixel), and every bench sets gmin to 1e-15.

| power at tt, 3.3 V | current |
|---|---|
| column sink and its master in the bias cell | 4 uA |
| two pfet followers and their master | 13 uA |
| buffer, both stages and master | 22 uA |
| calibration source and level shifters (static) | under 0.1 uA |
| total of the biases, before photocurrent | 39 uA, 129 uW against 200 uW |

A dark pd loses about 17 pA at 85 C, so the dark level droops about 0.39 V at pd over 1 ms at 85 C (dark bench at tt), and the dark_shift stretch row (20 mV) prints unmet by a wide margin. At ff_hot that dark current uses 0.34 V of the linear range, and row 1 still holds.

Settling at ss_cold from a dark row to a 1 uA row takes about 2 us against 4 us (column slew at 3 uA, then the buffer at about 1.5 MHz). The phase margin target is 65 degrees at tt; the feedback network's pole costs about 15 degrees at 0.69 um resistor width. Mismatch at 100 nA comes from MLOG's threshold times the chain gain, about 4 mV against 20 mV.

Calibration charge: with cal held at the working level by MPRE, MCAL conducts from the moment reset releases, and the cal line moves only by the few tens of millivolts between MCAL's level with its drain at vdd and with its drain at the log level of pd. The 3.16 nA injection then discharges only C at pd (about 30 fC to the log level, against 126 fC in 40 us), and a 4-cycle linear injection moves pd by 6.3 fC over C, about 180 mV.

## Layout

The layout package draws every cell with klayout.db into build/gds/ (`python -m layout`). Each cell has its own short file under layout/, named as its netlist under cells/, with its wires placed by hand; layout/kit.py draws the kit's devices (5 V nfet and pfet, the native 5 V nfet, res_high_po, cap_mim_m3_1, diode_pw2nd_05v5, taps, contacts and vias), layout/grid.py holds the slice's pitch, through tracks and wiring helpers, and layout/netlist.py reads each device's size from the cells' SPICE files. Every device takes its size from the cell's SPICE file, so a changed netlist is drawn as it stands; this is what lets a planted fault in a netlist move the extracted figures. The GDS is rebuilt by `make gds` and never committed.

The slice is 16 um wide, the pitch that the pixel sets, and every block is drawn to that width so that slices abut into an array. From the top down it holds the 18 pixels (16 rows with a dummy row at each end, the bottom one the park row), the calibration source, the column sink, the sampling pair and the buffer, with the output at the bottom edge. The bias cell is 14 um wide and as tall as the column, with its masters and MIMs beside the column's blocks. It takes its height and its pixel rows from the column as drawn, and beside the pixels it holds only its two rails, the supply straps on met4 and the plate, so the row lines can cross it on met3 from the array's left edge.

![the drawn column, lying on its side with the pixels at the left](figures/column_layout.png)

| cell | size (um) | what the layout gives it |
|---|---|---|
| pixel | 16 x 16 | one cell for all 18 rows; the photodiode centred and open to light with every device around it (see Pixel), row lines on met3 and supply straps on met4 from edge to edge, the reset pfet in an n-well of its own |
| calibration_source | 16 x 91.1 | the 12 mirror units in one upright line, common centroid (reference and ilo at the centre, five ihi units each side) with a dummy at each end; the bias line across the bottom edge and the gates joined by a riser beside the sources, the drains' risers and the column line beside the drains, so no metal lies over any unit's channel |
| column_sink | 16 x 46.2 | the three cascodes in one row on the bias line, the three mirror units in two rows below |
| sampling_pair | 16 x 74.1 | the two branches mirrored about the centre line, hold MIMs side by side under one vss plate with a met4 shield between their top plates |
| buffer_amplifier | 16 x 87.5 | input pair as a common-centroid quad (A B B A), matched loads, Miller MIM beside the output stage |
| buffer_network | 16 x 220.9 | the four resistors as two mirrored segments each, in ten columns with a dummy at each end; vs and vr come down over the dummies, so no wire lies over any resistor's body, and a substrate tap runs along both sides and across the top |
| column | 16 x 819.7 | the blocks stacked with 3 um gaps, the tracks carried straight across but for col and cal, which jog to the pixels' tracks in the gap below the park row |
| bias | 14 x 819.7 | each master at its line's height with its MIM beside it; the calibration master between two dummies, drawn as the slice's units; lines out on the right edge; beside the pixels only the vss and vdd rails on met2 and the met5 plate |
| array | 62 x 819.7 | the bias cell and three slices abutted, under one met5 shield, with no wiring of its own |

The through-lines run upright on met2 at fixed tracks (vss at x 0.4 to 1.2, col at 6.2 to 6.6, cal at 9.4 to 9.8, vdd at 14.8 to 15.6, and vs and vr at 4.0 and 11.6 between the sampling pair and the buffer). In the calibration source the column line turns below the mirror and passes it at x 12.75 to 13.15, beside the drains, and turns back above it. The pixels keep their centre for the junction, so col runs through them at x 1.35 to 1.75 and cal at 12.79 to 13.19, and both jog there on met2 in the gap below the park row, col lower so that the two never cross. The pixel's own vlog track runs at x 11.2 to 11.52. Each row's rst_n, sel and cal_en cross the slice on met3, and the shared controls (shs, shs_n, shr, shr_n, cal_lo, cal_hi, cal_pre and vref) and the four bias lines on met1, each from edge to edge. A MIM keeps 1.34 um from any other met3, so the pixel's capacitor sits 1.34 um above its rst_n line and below the met3 island that takes its top plate to pd. Hold and Miller capacitors stay 0.8 um inside the slice for the same rule against a neighbouring slice.

vdd, vss and vlog also cross every pixel from edge to edge, on met4 straps tied to their tracks, so that slices side by side join their supplies by abutment along the whole pixel array. layout/pixel.py exports them as STRAPS, in the pixel's own coordinates, so that the bias cell at the array's left edge can draw straps that meet them:

| strap | metal | y in the pixel |
|---|---|---|
| vss | met4 | 2.30 to 3.10 um |
| vdd | met4 | 14.05 to 14.80 um |
| vlog | met4 | 15.10 to 15.80 um |

![one pixel: the open photodiode in the middle, the log load above it, the follower and the select along the bottom edge, the injection switch at the top right, the reset pfet in its well at the right, the MIM at the left, the row lines and the supply straps across](figures/pixel_layout.png)

The hold capacitors are 6.3 x 38.63 um, the area of the first 15.6 um squares, so that two fit side by side; the larger perimeter adds 0.9% at tt and 1.6% at ss_cold. The Miller capacitor is 14 x 41.2 um in place of 24 x 24. The photodiode is square and takes its area and perimeter from the schematic, and the layout refuses a schematic whose perimeter does not fit a square of that area.

Extraction is capacitance only, coupling included. The pixel's wiring adds about 9 fF at pd against 62 fF of C (0.27 fF of it to col), and the summing nodes of the buffer carry 3.8 and 4.6 fF. Magic also reports about 0.09 fF/um2 between a MIM's two plates on top of the kit's MIM device (28.5 fF on each 0.5 pF hold, 50 fF on the Miller capacitor); it is the same on both hold nodes.

A vss plate on met5 covers the whole column, with an opening over each of the sixteen photodiodes and nothing else, so no transistor, tap or hold switch sees light and the dummy row's diode stays dark. It is tied to the vss track by a stack of vias in each gap between two blocks. met5 is free because the MIMs use met3 and met4. The bias cell carries its own plate over its whole outline, tied to its vss rail beside the blocks only, because a tie's met3 beside the pixels would meet a row line. The plate adds capacitance to every net under it, which the extraction carries.

The layout test measures what light can reach (layout/coverage.py), and `make gds` prints each figure (those in the table are from `make gds` on commit 375e781):

| measure | cells | required | drawn |
|---|---|---|---|
| junction open to light (no li, metal or MIM over it) | pixel | printed, with the fill factor | 19.96 um2, 10.39% |
| diffusion outside the photodiodes that no metal covers | column, bias, array | 0 | 0 |
| outline that met5 leaves open | each pixel placed in the column, column, bias, array | the photodiodes' openings alone, all of it over a junction | 20.01 um2 over each of the sixteen pixels and none over the dummy rows; 320.16, 0 and 960.48 um2 |

The open met5 is the measure that sees a bare strip with no diffusion in it. Before the bias cell ran the column's full height, the array's outline had 3066 um2 of it beside column 0's pixels ((0, 528.655) to (14, 747.655)), which the diffusion measure could not see.

In an array the row lines and the column controls are shared, so the level shifters are not part of the slice. The level_shifter cell is drawn on its own (10.8 x 10.1 um) and the bank in the benches holds only its instances.

## Verification

signoff/caplux.toml (kind models) includes the locked signoff/caplux.limits.toml and lists every drawn cell with its layout; the column is listed too, so every column bench simulates the extracted column, and a block instantiated alone (the buffer's two halves in the loop bench) simulates its own extraction. signoff/caplux_layout.toml (kind analog) lists the same cells for DRC in both decks, LVS and extraction, with one short row on each block alone. The CPU times are ngspice's analysis time on the extracted layout in the CI run on 0c2bcab, with the runs sharing eight cores; the whole of CI took 13.2 minutes, and the longest single run was the row crosstalk bench (7.4 min). The model bench's runs took 4.5 to 5.0 min each there, against 11.3 to 13.0 min in the CI run on e1a1592, on a slower machine of the same kind (21 minutes in all). The calibration-source fault used to rerun the model bench six times, two at a time, for over half an hour on this machine; the model bench's sizing run now measures the source's ratio and stops at once when it is off by more than a factor of 2, so the fault is caught in half a minute.

| bench | what it runs | rows | CPU per run (tt) |
|---|---|---|---|
| frame | whole column with the sequencer in d_cosim, 16 pixels from 1 pA to 1 uA in 0.4 decade steps, a priming frame and a read frame; also prints the headroom of vr below vdd at the reset sample and the lowest column level | function_typical, function_corners, monotonic, power | 1.8 min |
| slope | as frame, 16 pixels from 0.68 nA to 215 nA in 1/6 decade steps, the log slope for each half decade from 1 to 100 nA, and the slope at pd, col, vs and out | log_slope | 1.8 min |
| offset | one frame, all pixels at 100 nA (a log pixel needs no priming frame), sigma over the 16 outputs, 5 mismatch samples | offset_sigma | 0.9 to 1.0 min a sample |
| settle | the column with sources on its logic inputs: a dark row just out of reset, then a row at 1 uA, SHS closed | settling | 0.3 min (ss_cold) |
| loop | buffer in its difference configuration with 2 pF, loop gain by a Tian probe | phase_margin | under 0.01 min |
| dark | row 0 read after a full 1 ms in the dark at 27 C and at 85 C, its two slots replayed as sources with the sequencer's timing because d_cosim can't start twice in one deck | dark_shift (stretch) | 0.6 min |
| cal | row 15 reset, read at 3.16 nA and at 31.6 nA, then through its log low and log high slots with no light, every slot replayed as sources with the sequencer's timing | the project's own row cal_ratio (0.9 to 1.1) | 0.3 min |
| inject | a 12-cycle linear injection into one pixel with cal held beforehand; pd's fall over 4 us against its fall over 2 us | the project's own row inject_linearity (1.8 to 2.2) | 0.15 min |
| row_crosstalk | the column on the sequencer's image slots replayed as sources for four frames: test pixels at 158 pA (row 7) and 100 pA (row 8) integrated three times, the other rows dark twice and then at 1 uA | the project's own rows row_crosstalk_first and row_crosstalk_second (at most 1 mV each) and row_crosstalk_null (at most 0.1 mV) | 7.4 min |
| model | a short ngspice run for the waits, the noise bench's static states for the read noise, then one ngspice session a corner and mismatch sample on the extracted column, then the model and the calibration with read noise on every read (see Model and calibration) | calibrated_error, model_agreement, transition_sigma; the project's own rows transistor_calibrated_error, slot_check and calibration_gain | 4.5 to 5.0 min with the noise run (about 5 s) |
| sequencer | the sequencer's self-checking bench and reset test around the model in Icarus | sequencer_bench | a few seconds |
| sequencer_flow | the stock OpenROAD flow on sky130hd, a trace of every output to its flip-flop, and OpenSTA at each corner with a 5% derate | sequencer_routing, sequencer_setup, sequencer_hold; the project's own rows sequencer_registered_outputs and sequencer_hold_margin | about 5 min on two cores |

The row crosstalk bench holds the coupling of the Signal path section to 1 mV at tt. Its test pixels are the first two 0.2-decade points of the transfer curve above the bend, set as parameters in the deck from the pixel's own sweep (caplux characterisation, section Crosstalk between rows): 100 and 158 pA, since the bend lies between 63 and 100 pA with 62 fF at pd. Each row compares a test pixel's read among rows at 1 uA with the mean of its two reads among dark rows, and the null row holds those two dark reads within 0.1 mV of each other, so a solver's drift at a floating pd can't pass for the figure or hide it. The deck sets chgtol to 1e-17 and reltol to 1e-4 for that reason (Design failures, sections Charge tolerance on a floating pd and Crosstalk at the default relative tolerance). The two test rows must be adjacent, because only then does every background read fall in the same integration of both. Row 7 follows a background row and row 8 follows row 7, so row 8 sees the bright rows' swings a slot later; on the drain-selected pixel that made row 8 read less, and the point that sheds a swing's charge faster takes row 7. On the source-selected pixel the bench reads 0.155 mV at 158 pA in row 7 and 0.002 mV at 100 pA in row 8, with 0.001 and 0.045 mV in the null row (CI run on 0c2bcab). The first form of the bench, at the default relative tolerance and with 100 pA in row 7 and 63.1 pA in row 8, read 4.74 and 1.52 mV on the drain-selected pixel (commit d4b711f). scripts/make_row_crosstalk.py writes the slots and the light (benches/rig/row_crosstalk_slots.inc) from make_rig's slot table, so they follow the pixel's own row lines.

The cal bench used to read its pixel in four whole frames (13.6 minutes a corner on the schematic). A pixel at 3.16 nA reaches its log level within about 16 us of a release at ss_cold, so its image reads now follow the reset by two slots, and each log slot holds its own injection and read. scripts/make_rig.py writes the slots as PWL sources (benches/rig/cal_slots.inc, and dark_slots.inc for the dark bench) from the sequencer's slot table, with the 450 ns output delay of the co-simulated sequencer.

The drawn blocks' own rows, in caplux_layout.toml at tt, ss_cold and ff_hot:

| bench | block | row | limit |
|---|---|---|---|
| reset | pixel, with the column sink as its load | fall of the reset level with 1 uA of light | at most 3 mV |
| select | two pixels on one column with the sink and the sampling pair, one read at 1 uA or in reset, the other unselected | current through the unselected select at the lowest and at the parked column; the 1 uA column level; vdd less vr at the reset column | at most 5 pA each; at least 0.25 V; at least 0.2 V |
| shifter | level_shifter, driving a pixel's reset gate | delay of each edge; settled swing over vdd | at most 10 ns; at least 99% |
| sink | column_sink | current at 1.5 V; lowest column level within 1% of it (ss_cold) | 2.9 to 3.1 uA; at most 0.25 V |
| ratio | calibration_source | high over low current into a held cal line | 9.5 to 10.5 |
| pair | sampling_pair | vr less vs, both branches sampling one level | within 2 mV |
| loop | buffer | phase margin | at least 55 deg |
| settle | column | settling after row select | at most 4 us |
| bias | bias cell, with one calibration source | the low calibration current over the 3.16 nA reference | 0.95 to 1.05 |
| array | the three-column array | the middle column's dark pixel, its neighbours' pixels dark and then at 1 uA, one row slot each; the same pixel read twice with its neighbours dark; the neighbour's swing, which shows that the bench lit it | at most 1 mV; at most 0.1 mV; at least 500 mV |

The decks drive the sequencer through ngspice's d_cosim with Icarus. d_cosim can't take back an analog step, so its outputs are delayed by 450 ns, more than the 440 ns longest step that the decks allow and less than one clock period; every control edge then lands exactly 450 ns after its clock edge, and the bench's sample times count from there. A 2 MHz clock on the analog timeline, or ngspice's default longest step (the print step), multiplies the run time by 3 to 25, so the clock is an XSPICE event source and the decks set the longest step.

The crossings of the specification's ranges (ss at 3.6 V and -40 C, ff at 3.0 V and 85 C, and the rest) were run once outside CI; doc/crossings.md has the results.

## Model and calibration

The real-number model (model/) is four SystemVerilog modules that run in Icarus. caplux_pixel holds the voltage at pd as the LLCMOS paper's Equation 1 gives it, in C, Idark, n phi_t and the log level at 1 nA (R0 in the paper's terms), with the reset release kick as a term of its own and the reset switch's resistance. Equation 1 is the exact solution of C dV/dt = R0 exp(-V / n phi_t) - I for a constant I, so the pixel restarts it at every event (a change of light or injection, a reset, a sampling edge) from the level it has reached. caplux_calibration_source steers ilo or ihi into the pixel whose cal_en is high, shared with MPRE while cal_pre is high. caplux_readout holds pd of the selected row at the falls of SHS and SHR, and gives out = offset + gain * (reset - signal) with that pixel's own offset and gain, the readout chain of the paper's Equation 4, plus a Gaussian read noise of a given rms. Each read takes its own draw from a seed, the row and the count of that row's reads (splitmix64 over the three, then Box-Muller), so every read and frame has a draw of its own and a run repeats exactly; scripts/noise.py draws the same numbers in Python. An rms of zero leaves the reads silent, and the replay against the transistors (model_tb) runs that way. caplux_column joins sixteen pixels, the source and the readout, and takes the sequencer's lines as they are. Its parameters come in as real arrays, which model/model_parameters.svh reads from a file, one line a pixel.

The model bench (scripts/model_bench.py, bench model) is one command bench a corner and mismatch sample. It writes its ngspice decks on the signed-off column netlist (the extracted column and the level shifter bank) and runs its characterisation, calibration and reads in one session, so the model is fitted to the same mismatch draws as the reads that it is compared with. Every logic line comes from a PWL source that follows the sequencer's own cycles inside each slot, with the 450 ns output delay. Only the waits are shorter than in a frame: a slot ends one cycle after its row is deselected, and a row is read again as soon as it has settled rather than a frame later. The main run takes about 5.3 ms:

| part | what it runs | what it gives |
|---|---|---|
| characterisation | every row reset together and released in the dark; again under 10 nA; row 15 held on the cal line with ilo, then ihi, in the dark; every row read at 1.78 nA and at 56.2 nA | the kick, C from the linear discharge, the source currents through row 15's log load, n phi_t and the log level from pd at the two reads, the readout gain and offset from out at them |
| log calibration | each row's log low and log high slot, with the sequencer's own 40 us injection | compared with the model |
| reads | every row at 1, 3.16, 10, 31.6 and 100 nA, each its settling time after its last reset (below) and never less than 40 us; row 15 once more at 1 nA after a full frame | compared with the model; the slot check |
| linear calibration and dark frame | each row's linear 4 slot, then its image read exactly 2000 cycles later in the dark, then its linear 12 slot | compared with the model; Idark from pd's droop in the dark |

The wait before a read covers the linear discharge from the kicked reset level to the log level, C (vdd + kick - V_log) / I, and four time constants C n phi_t / I, with 20% and 2 us of margin. C at pd follows the pixel's drawing and the corner, so the bench measures it on the same netlist before the main run, in a sizing run of 66 us: every row is released in the dark for the kick, then under 10 nA, where pd's fall over 2 us gives C, and held there until pd sits at its log level, then stepped to 100 nA for n phi_t. The same run injects the calibration source's low and then its high current into row 15 in the dark and takes each back to current through that row's log load; the four-measurement calibration assumes a ratio of 10, so a source whose ratio lies outside 5 to 20 ends the bench at once with cal_error_dec and transistor_cal_error_dec at inf and the ratio as the reason. The waits take the largest C, fall and n phi_t of the sixteen pixels, and the log level at another current follows from n phi_t. On today's pixel the sizing runs found at most 42.5 fF at tt (on 02e4265) and 46.8 fF at ss_cold (on 078e247), and the waits came to 64 and 75 us at 1 nA and 22 and 26 us at 3.16 nA. The bench prints both waits, and the second against the 45 us from the release to the end of SHS that a log injection gets, which sets the largest C that the sequencer's log calibration can serve. The log calibration slots keep the sequencer's 40 us injection, because at ss_cold the cal line, on which MCAL runs near the edge of saturation once pd is at the log level, settles more slowly than pd's own discharge, and a 5 us injection of 31.6 nA read up to 8 mV low.

Between the sizing run and the main run the bench runs the noise bench's three static states (benches/noise.sp, see the characterisation document, section Noise) on the same netlist, corner and mismatch sample, with signoff's header and netlist in place of the deck's own copies of the cells. scripts/noise.py holds the estimate that the characterisation uses too: each state's integrated noise with the sampling switch's own share replaced by kT/C of its hold capacitor, referred to out with the gain from the S hold node to out that the same deck measures at 10 kHz. The largest of its three photocurrents' totals is the read noise of every read that the calibration takes or judges. The run takes about 5 s of CPU, and it gave 401 to 402 uV at tt, 367 to 369 uV at ss_cold and 413 to 417 uV at ff_hot in the CI run on 0c2bcab (393 to 411 uV over the corners on the drain-selected pixel, model bench runs on 3abacba). The estimate leaves out pd's own reset kT/C, which only a read in the linear range carries.

The model is then driven by the same edges and light in Icarus (model/model_tb.sv), and model_error_mv is its largest difference from the transistors over the reads and the two log calibration reads, the range from 1 nA to 100 nA. The linear reads (dark, linear 4 and 12) are printed as linear_error_mv and gate nothing: the model leaves out the charge that MCAL returns to pd when it opens and the follower's gain near the reset level, which put it 41 to 93 mV off there in the CI run on 0c2bcab. The slot check compares row 15's 1 nA read after the shortest integration that any read gets (the wait at 1 nA) with its read after 1 ms.

For the calibration the model is read by the sequencer itself (model/calibration_tb.sv with rtl/sequencer.sv), in whole frames with the read noise on: a discarded first frame, 16 dark frames, 16 of linear 4, 16 of linear 12, 16 of log low and 16 of log high, each run of injection frames followed by a discarded frame, and image frames at the five currents after a priming frame each, 95 frames in about 3 s. caplux_cal, a small Python package, averages the first N frames of each measurement, extracts each pixel's conversion gain, zero level, Idark, log gain and log offset from the four means with the nominal 3.16 nA and ratio of 10, and corrects each read to photocurrent by inverting the output-referred response (the soft minimum of the linear and log branches). Each read that it corrects is one frame, as in an image. The bench does this for N of 1, 2, 4, 8 and 16 and prints the table of the datasheet's section Calibration (frames_N_cal_error_dec and frames_N_transistor_cal_error_dec); N = 8, the datasheet's recommendation, gives the figures that the rows judge and the files that doc/calibration/ ships. A pixel's deviation from the column mean is taken back to volts with the column's mean measured log gain and turned into decades with the model's true mean slope (gain times n phi_t times ln 10), so a calibration gain that is wrong for every pixel alike can't make the deviations look small. The mean is used and not the pixel's own measured gain, because a pixel whose gain reads low would otherwise shrink its own deviation. Such a shared gain error is judged on its own: the mean measured log gain must lie within 10% of the true slope (project row calibration_gain), and beyond that the bench prints cal_error_dec as inf with its reason. transition_sigma_dec is the sigma across pixels of the photocurrent at which Equation 1's two branches meet after 1 ms. The same calibration is also run on the transistors' own four measurements and reads, with the slope fitted in the characterisation as the true one, and printed as transistor_cal_error_dec. ngspice's devices are silent in transient, so the bench puts the same read noise on the transistors' reads, from a seed of their own: each measurement's one silent read becomes 16 frames, each with its own draw, and each read that is corrected gets one draw, so both rows see a read as a real column would give it. The seeds follow from the corner, the mismatch sample and the kind of read, and the bench prints them. The specification's row 4 is set on the model, which the calibration inverts almost exactly when its reads are silent, so the project holds the transistors' figure to the same 0.1 decade at every corner (row transistor_calibrated_error). caplux_cal refuses measurements that no caplux column could give (the datasheet, section Calibration), and the bench then prints inf with the reason.

## Sequencer verification

sim/sequencer_tb.sv drives the model's column with the sequencer through image, log low, log high, linear 4 and linear 12 frames with light from 1 pA to 1 uA, then one frame each with the codes 5, 6 and 7, which it expects to read as image. It checks every cycle against the slot tables above: the exact 2000-cycle integration, the injection held past the fall of SHS and ended at least a cycle after it, cal_pre back at least a cycle after every injection ends and low only while an injection runs or in the cycle after, park_n low exactly when no row is selected, one row at a time, valid and row, and an output that is finite and rises with light. A reset test in the same bench starts from unknown registers and checks each output on its own for x or z while reset is asserted, through the synchroniser's two edges and after them, including a reset in the middle of a log injection; a reset that the bench asserts between clock edges must make every line inactive at once. The bench prints its error count (sequencer.errors).

scripts/sequencer_flow.sh takes rtl/sequencer.sv through the stock OpenROAD flow on sky130hd (flow/sequencer/, 2 MHz with both Liberty corners and a hold margin of 0.1 ns). The constraints give every input and output a 100 ns budget and a minimum delay of zero, so the hold and removal checks of the ports are timed, and they carry the 5% derate, so the flow repairs against the derated timing. The script then traces each of the 59 outputs of the routed netlist back through buffers to the flip-flop that drives it, and counts those that reach a gate, an inverter or a flip-flop that another output shares (unregistered_outputs, which must be 0). Last it times the routed design at the slow and the fast corner, each in its own OpenSTA session, without and with the derate, and each log (build/flow/sequencer/slack_slow.log and slack_fast.log) names the worst setup and hold path of each.
