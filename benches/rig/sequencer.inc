* caplux sequencer in d_cosim, driving the column's logic inputs (written by scripts/make_rig.py; edit the script, not this file)

* 2 MHz clock, rising edges at multiples of 500 ns
aclock 0 d_clk clock
.model clock d_osc cntl_array = [-1 1] freq_array = [2Meg 2Meg] duty_cycle = 0.5
+ init_phase = 180 rise_delay = 100p fall_delay = 100p

* reset released in a low phase; the synchroniser takes the edges at 1.5 and 2 us, so that the
* edge at 2.5 us starts frame 1 at row 0
vreset reset 0 pwl 0 {vddl} 1.35u {vddl} 1.355u 0
astatic [mode2 mode1 mode0 reset] [d_mode2 d_mode1 d_mode0 d_reset] logic_in
.model logic_in adc_bridge in_low = {0.3 * vddl} in_high = {0.7 * vddl}
+ rise_delay = 100p fall_delay = 100p

* sequencer; signoff replaces $ROOT with the repository root
* d_cosim can't take back an analog step, so its outputs are delayed by 450 ns, more than the longest
* step that a deck allows (440 ns) and less than a clock period. Every control edge then lands
* exactly 450 ns after its clock edge, and no output is ever sent back into a step already taken.
aseq [d_mode2 d_mode1 d_mode0 d_reset d_clk] [ d_rst_n15 d_rst_n14 d_rst_n13 d_rst_n12 d_rst_n11
+ d_rst_n10 d_rst_n9 d_rst_n8 d_rst_n7 d_rst_n6 d_rst_n5 d_rst_n4 d_rst_n3 d_rst_n2 d_rst_n1
+ d_rst_n0 d_sel_n15 d_sel_n14 d_sel_n13 d_sel_n12 d_sel_n11 d_sel_n10 d_sel_n9 d_sel_n8 d_sel_n7
+ d_sel_n6 d_sel_n5 d_sel_n4 d_sel_n3 d_sel_n2 d_sel_n1 d_sel_n0 d_cal_en15 d_cal_en14 d_cal_en13
+ d_cal_en12 d_cal_en11 d_cal_en10 d_cal_en9 d_cal_en8 d_cal_en7 d_cal_en6 d_cal_en5 d_cal_en4
+ d_cal_en3 d_cal_en2 d_cal_en1 d_cal_en0 d_shs d_shr d_cal_lo d_cal_hi d_cal_pre d_park_n d_valid
+ d_row3 d_row2 d_row1 d_row0 ] sequencer
.model sequencer d_cosim simulation = "ivlng" delay = 450n
+ sim_args = ["$ROOT/build/sim/sequencer_cosim.vvp"]

* logic outputs at vddl with 5 ns edges, through the driver's resistance
adrive [ d_rst_n15 d_rst_n14 d_rst_n13 d_rst_n12 d_rst_n11 d_rst_n10 d_rst_n9 d_rst_n8 d_rst_n7
+ d_rst_n6 d_rst_n5 d_rst_n4 d_rst_n3 d_rst_n2 d_rst_n1 d_rst_n0 d_sel_n15 d_sel_n14 d_sel_n13
+ d_sel_n12 d_sel_n11 d_sel_n10 d_sel_n9 d_sel_n8 d_sel_n7 d_sel_n6 d_sel_n5 d_sel_n4 d_sel_n3
+ d_sel_n2 d_sel_n1 d_sel_n0 d_cal_en15 d_cal_en14 d_cal_en13 d_cal_en12 d_cal_en11 d_cal_en10
+ d_cal_en9 d_cal_en8 d_cal_en7 d_cal_en6 d_cal_en5 d_cal_en4 d_cal_en3 d_cal_en2 d_cal_en1
+ d_cal_en0 d_shs d_shr d_cal_lo d_cal_hi d_cal_pre d_park_n d_valid d_row3 d_row2 d_row1 d_row0 ]
+ [ rst_n15 rst_n14 rst_n13 rst_n12 rst_n11 rst_n10 rst_n9 rst_n8 rst_n7 rst_n6 rst_n5 rst_n4 rst_n3
+ rst_n2 rst_n1 rst_n0 sel_n15 sel_n14 sel_n13 sel_n12 sel_n11 sel_n10 sel_n9 sel_n8 sel_n7 sel_n6
+ sel_n5 sel_n4 sel_n3 sel_n2 sel_n1 sel_n0 cal_en15 cal_en14 cal_en13 cal_en12 cal_en11 cal_en10
+ cal_en9 cal_en8 cal_en7 cal_en6 cal_en5 cal_en4 cal_en3 cal_en2 cal_en1 cal_en0 shs shr cal_lo
+ cal_hi cal_pre park_n valid row3 row2 row1 row0 ] logic_out
.model logic_out dac_bridge out_low = 0 out_high = {vddl} out_undef = {vddl / 2}
+ t_rise = 5n t_fall = 5n
rdrive_rst_n15 rst_n15 ls_rst_n15 1k
rdrive_rst_n14 rst_n14 ls_rst_n14 1k
rdrive_rst_n13 rst_n13 ls_rst_n13 1k
rdrive_rst_n12 rst_n12 ls_rst_n12 1k
rdrive_rst_n11 rst_n11 ls_rst_n11 1k
rdrive_rst_n10 rst_n10 ls_rst_n10 1k
rdrive_rst_n9 rst_n9 ls_rst_n9 1k
rdrive_rst_n8 rst_n8 ls_rst_n8 1k
rdrive_rst_n7 rst_n7 ls_rst_n7 1k
rdrive_rst_n6 rst_n6 ls_rst_n6 1k
rdrive_rst_n5 rst_n5 ls_rst_n5 1k
rdrive_rst_n4 rst_n4 ls_rst_n4 1k
rdrive_rst_n3 rst_n3 ls_rst_n3 1k
rdrive_rst_n2 rst_n2 ls_rst_n2 1k
rdrive_rst_n1 rst_n1 ls_rst_n1 1k
rdrive_rst_n0 rst_n0 ls_rst_n0 1k
rdrive_sel_n15 sel_n15 ls_sel_n15 1k
rdrive_sel_n14 sel_n14 ls_sel_n14 1k
rdrive_sel_n13 sel_n13 ls_sel_n13 1k
rdrive_sel_n12 sel_n12 ls_sel_n12 1k
rdrive_sel_n11 sel_n11 ls_sel_n11 1k
rdrive_sel_n10 sel_n10 ls_sel_n10 1k
rdrive_sel_n9 sel_n9 ls_sel_n9 1k
rdrive_sel_n8 sel_n8 ls_sel_n8 1k
rdrive_sel_n7 sel_n7 ls_sel_n7 1k
rdrive_sel_n6 sel_n6 ls_sel_n6 1k
rdrive_sel_n5 sel_n5 ls_sel_n5 1k
rdrive_sel_n4 sel_n4 ls_sel_n4 1k
rdrive_sel_n3 sel_n3 ls_sel_n3 1k
rdrive_sel_n2 sel_n2 ls_sel_n2 1k
rdrive_sel_n1 sel_n1 ls_sel_n1 1k
rdrive_sel_n0 sel_n0 ls_sel_n0 1k
rdrive_cal_en15 cal_en15 ls_cal_en15 1k
rdrive_cal_en14 cal_en14 ls_cal_en14 1k
rdrive_cal_en13 cal_en13 ls_cal_en13 1k
rdrive_cal_en12 cal_en12 ls_cal_en12 1k
rdrive_cal_en11 cal_en11 ls_cal_en11 1k
rdrive_cal_en10 cal_en10 ls_cal_en10 1k
rdrive_cal_en9 cal_en9 ls_cal_en9 1k
rdrive_cal_en8 cal_en8 ls_cal_en8 1k
rdrive_cal_en7 cal_en7 ls_cal_en7 1k
rdrive_cal_en6 cal_en6 ls_cal_en6 1k
rdrive_cal_en5 cal_en5 ls_cal_en5 1k
rdrive_cal_en4 cal_en4 ls_cal_en4 1k
rdrive_cal_en3 cal_en3 ls_cal_en3 1k
rdrive_cal_en2 cal_en2 ls_cal_en2 1k
rdrive_cal_en1 cal_en1 ls_cal_en1 1k
rdrive_cal_en0 cal_en0 ls_cal_en0 1k
rdrive_shs shs ls_shs 1k
rdrive_shr shr ls_shr 1k
rdrive_cal_lo cal_lo ls_cal_lo 1k
rdrive_cal_hi cal_hi ls_cal_hi 1k
rdrive_cal_pre cal_pre ls_cal_pre 1k
rdrive_park_n park_n ls_park_n 1k
