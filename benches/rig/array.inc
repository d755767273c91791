* caplux three-column array with its supplies and biases (written by scripts/make_rig.py; edit the script, not this file)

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
cload_0 out_0 0 2p
cload_1 out_1 0 2p
cload_2 out_2 0 2p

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

* the array: bias cell and three slices
xarray vdd 0 vdd vref bias_sink bias_sample bias_buffer bias_cal out_0 out_1 out_2 pd0_0 pd1_0 pd2_0
+ pd3_0 pd4_0 pd5_0 pd6_0 pd7_0 pd8_0 pd9_0 pd10_0 pd11_0 pd12_0 pd13_0 pd14_0 pd15_0 pd0_1 pd1_1
+ pd2_1 pd3_1 pd4_1 pd5_1 pd6_1 pd7_1 pd8_1 pd9_1 pd10_1 pd11_1 pd12_1 pd13_1 pd14_1 pd15_1 pd0_2
+ pd1_2 pd2_2 pd3_2 pd4_2 pd5_2 pd6_2 pd7_2 pd8_2 pd9_2 pd10_2 pd11_2 pd12_2 pd13_2 pd14_2 pd15_2
+ hv_rst_n0 hv_rst_n1 hv_rst_n2 hv_rst_n3 hv_rst_n4 hv_rst_n5 hv_rst_n6 hv_rst_n7 hv_rst_n8
+ hv_rst_n9 hv_rst_n10 hv_rst_n11 hv_rst_n12 hv_rst_n13 hv_rst_n14 hv_rst_n15 hv_sel0 hv_sel1
+ hv_sel2 hv_sel3 hv_sel4 hv_sel5 hv_sel6 hv_sel7 hv_sel8 hv_sel9 hv_sel10 hv_sel11 hv_sel12
+ hv_sel13 hv_sel14 hv_sel15 hv_cal_en0 hv_cal_en1 hv_cal_en2 hv_cal_en3 hv_cal_en4 hv_cal_en5
+ hv_cal_en6 hv_cal_en7 hv_cal_en8 hv_cal_en9 hv_cal_en10 hv_cal_en11 hv_cal_en12 hv_cal_en13
+ hv_cal_en14 hv_cal_en15 hv_shs hv_shs_n hv_shr hv_shr_n hv_cal_lo hv_cal_hi hv_cal_pre hv_park array
