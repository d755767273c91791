* caplux column with its supplies and biases (written by scripts/make_rig.py; edit the script, not this file)

* supplies, and the bias cell's reference currents; every bias hangs on vdd, so it counts in the
* column's power
* The logic supply follows the corner: 1.8 V at 3.3 V, 1.64 V at ss_cold, 1.96 V at ff_hot.
.param vddl = {1.8 * vdd / 3.3}
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vref vref 0 {vdd / 2}
isink vdd bias_sink 1u
isample bias_sample 0 1u
ibuffer vdd bias_buffer 2u
iref vdd bias_cal 3.16n
cload out 0 2p

* bias cell beside the column, as at the left edge of an array
.include $ROOT/cells/bias.spice
xbias vdd 0 bias_sink bias_sample bias_buffer bias_cal bias

* level shifters, logic inputs named ls_*, outputs at vdd level named hv_*
.include $ROOT/cells/shifter_bank.spice
xbank vdd vddl 0 ls_rst_n0 ls_rst_n1 ls_rst_n2 ls_rst_n3 ls_rst_n4 ls_rst_n5 ls_rst_n6 ls_rst_n7
+ ls_rst_n8 ls_rst_n9 ls_rst_n10 ls_rst_n11 ls_rst_n12 ls_rst_n13 ls_rst_n14 ls_rst_n15 ls_sel_n0
+ ls_sel_n1 ls_sel_n2 ls_sel_n3 ls_sel_n4 ls_sel_n5 ls_sel_n6 ls_sel_n7 ls_sel_n8 ls_sel_n9
+ ls_sel_n10 ls_sel_n11 ls_sel_n12 ls_sel_n13 ls_sel_n14 ls_sel_n15 ls_cal_en0 ls_cal_en1 ls_cal_en2
+ ls_cal_en3 ls_cal_en4 ls_cal_en5 ls_cal_en6 ls_cal_en7 ls_cal_en8 ls_cal_en9 ls_cal_en10
+ ls_cal_en11 ls_cal_en12 ls_cal_en13 ls_cal_en14 ls_cal_en15 ls_shs ls_shr ls_cal_lo ls_cal_hi
+ ls_cal_pre ls_park_n hv_rst_n0 hv_rst_n1 hv_rst_n2 hv_rst_n3 hv_rst_n4 hv_rst_n5 hv_rst_n6
+ hv_rst_n7 hv_rst_n8 hv_rst_n9 hv_rst_n10 hv_rst_n11 hv_rst_n12 hv_rst_n13 hv_rst_n14 hv_rst_n15
+ hv_sel0 hv_sel1 hv_sel2 hv_sel3 hv_sel4 hv_sel5 hv_sel6 hv_sel7 hv_sel8 hv_sel9 hv_sel10 hv_sel11
+ hv_sel12 hv_sel13 hv_sel14 hv_sel15 hv_cal_en0 hv_cal_en1 hv_cal_en2 hv_cal_en3 hv_cal_en4
+ hv_cal_en5 hv_cal_en6 hv_cal_en7 hv_cal_en8 hv_cal_en9 hv_cal_en10 hv_cal_en11 hv_cal_en12
+ hv_cal_en13 hv_cal_en14 hv_cal_en15 hv_shs hv_shs_n hv_shr hv_shr_n hv_cal_lo hv_cal_hi hv_cal_pre
+ hv_park shifter_bank

* column under test
.include $ROOT/cells/column.spice
xcolumn vdd 0 vdd vref bias_sink bias_sample bias_buffer bias_cal out pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 hv_rst_n0 hv_rst_n1 hv_rst_n2 hv_rst_n3 hv_rst_n4
+ hv_rst_n5 hv_rst_n6 hv_rst_n7 hv_rst_n8 hv_rst_n9 hv_rst_n10 hv_rst_n11 hv_rst_n12 hv_rst_n13
+ hv_rst_n14 hv_rst_n15 hv_sel0 hv_sel1 hv_sel2 hv_sel3 hv_sel4 hv_sel5 hv_sel6 hv_sel7 hv_sel8
+ hv_sel9 hv_sel10 hv_sel11 hv_sel12 hv_sel13 hv_sel14 hv_sel15 hv_cal_en0 hv_cal_en1 hv_cal_en2
+ hv_cal_en3 hv_cal_en4 hv_cal_en5 hv_cal_en6 hv_cal_en7 hv_cal_en8 hv_cal_en9 hv_cal_en10
+ hv_cal_en11 hv_cal_en12 hv_cal_en13 hv_cal_en14 hv_cal_en15 hv_shs hv_shs_n hv_shr hv_shr_n
+ hv_cal_lo hv_cal_hi hv_cal_pre hv_park column
