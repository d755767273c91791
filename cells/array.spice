* caplux three-column array (written by scripts/make_column.py; edit the script, not this file)
.subckt array vdd vss vlog vref bias_sink bias_sample bias_buffer bias_cal out_0 out_1 out_2 pd0_0
+ pd1_0 pd2_0 pd3_0 pd4_0 pd5_0 pd6_0 pd7_0 pd8_0 pd9_0 pd10_0 pd11_0 pd12_0 pd13_0 pd14_0 pd15_0
+ pd0_1 pd1_1 pd2_1 pd3_1 pd4_1 pd5_1 pd6_1 pd7_1 pd8_1 pd9_1 pd10_1 pd11_1 pd12_1 pd13_1 pd14_1
+ pd15_1 pd0_2 pd1_2 pd2_2 pd3_2 pd4_2 pd5_2 pd6_2 pd7_2 pd8_2 pd9_2 pd10_2 pd11_2 pd12_2 pd13_2
+ pd14_2 pd15_2 rst_n0 rst_n1 rst_n2 rst_n3 rst_n4 rst_n5 rst_n6 rst_n7 rst_n8 rst_n9 rst_n10
+ rst_n11 rst_n12 rst_n13 rst_n14 rst_n15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 cal_en0 cal_en1 cal_en2 cal_en3 cal_en4 cal_en5 cal_en6 cal_en7
+ cal_en8 cal_en9 cal_en10 cal_en11 cal_en12 cal_en13 cal_en14 cal_en15 shs shs_n shr shr_n cal_lo
+ cal_hi cal_pre park

* bias cell at the left edge
Xbias vdd vss bias_sink bias_sample bias_buffer bias_cal bias

* column 0
Xcolumn0 vdd vss vlog vref bias_sink bias_sample bias_buffer bias_cal out_0 pd0_0 pd1_0 pd2_0 pd3_0
+ pd4_0 pd5_0 pd6_0 pd7_0 pd8_0 pd9_0 pd10_0 pd11_0 pd12_0 pd13_0 pd14_0 pd15_0 rst_n0 rst_n1 rst_n2
+ rst_n3 rst_n4 rst_n5 rst_n6 rst_n7 rst_n8 rst_n9 rst_n10 rst_n11 rst_n12 rst_n13 rst_n14 rst_n15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 cal_en0
+ cal_en1 cal_en2 cal_en3 cal_en4 cal_en5 cal_en6 cal_en7 cal_en8 cal_en9 cal_en10 cal_en11 cal_en12
+ cal_en13 cal_en14 cal_en15 shs shs_n shr shr_n cal_lo cal_hi cal_pre park column

* column 1
Xcolumn1 vdd vss vlog vref bias_sink bias_sample bias_buffer bias_cal out_1 pd0_1 pd1_1 pd2_1 pd3_1
+ pd4_1 pd5_1 pd6_1 pd7_1 pd8_1 pd9_1 pd10_1 pd11_1 pd12_1 pd13_1 pd14_1 pd15_1 rst_n0 rst_n1 rst_n2
+ rst_n3 rst_n4 rst_n5 rst_n6 rst_n7 rst_n8 rst_n9 rst_n10 rst_n11 rst_n12 rst_n13 rst_n14 rst_n15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 cal_en0
+ cal_en1 cal_en2 cal_en3 cal_en4 cal_en5 cal_en6 cal_en7 cal_en8 cal_en9 cal_en10 cal_en11 cal_en12
+ cal_en13 cal_en14 cal_en15 shs shs_n shr shr_n cal_lo cal_hi cal_pre park column

* column 2
Xcolumn2 vdd vss vlog vref bias_sink bias_sample bias_buffer bias_cal out_2 pd0_2 pd1_2 pd2_2 pd3_2
+ pd4_2 pd5_2 pd6_2 pd7_2 pd8_2 pd9_2 pd10_2 pd11_2 pd12_2 pd13_2 pd14_2 pd15_2 rst_n0 rst_n1 rst_n2
+ rst_n3 rst_n4 rst_n5 rst_n6 rst_n7 rst_n8 rst_n9 rst_n10 rst_n11 rst_n12 rst_n13 rst_n14 rst_n15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 cal_en0
+ cal_en1 cal_en2 cal_en3 cal_en4 cal_en5 cal_en6 cal_en7 cal_en8 cal_en9 cal_en10 cal_en11 cal_en12
+ cal_en13 cal_en14 cal_en15 shs shs_n shr shr_n cal_lo cal_hi cal_pre park column
.ends
