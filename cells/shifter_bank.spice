* caplux level shifter bank, 1.8 V logic to vdd (written by scripts/make_column.py; edit the script, not this file)
.subckt shifter_bank vdd vddl vss ls_rst_n0 ls_rst_n1 ls_rst_n2 ls_rst_n3 ls_rst_n4 ls_rst_n5
+ ls_rst_n6 ls_rst_n7 ls_rst_n8 ls_rst_n9 ls_rst_n10 ls_rst_n11 ls_rst_n12 ls_rst_n13 ls_rst_n14
+ ls_rst_n15 ls_sel_n0 ls_sel_n1 ls_sel_n2 ls_sel_n3 ls_sel_n4 ls_sel_n5 ls_sel_n6 ls_sel_n7
+ ls_sel_n8 ls_sel_n9 ls_sel_n10 ls_sel_n11 ls_sel_n12 ls_sel_n13 ls_sel_n14 ls_sel_n15 ls_cal_en0
+ ls_cal_en1 ls_cal_en2 ls_cal_en3 ls_cal_en4 ls_cal_en5 ls_cal_en6 ls_cal_en7 ls_cal_en8 ls_cal_en9
+ ls_cal_en10 ls_cal_en11 ls_cal_en12 ls_cal_en13 ls_cal_en14 ls_cal_en15 ls_shs ls_shr ls_cal_lo
+ ls_cal_hi ls_cal_pre ls_park_n rst_n0 rst_n1 rst_n2 rst_n3 rst_n4 rst_n5 rst_n6 rst_n7 rst_n8
+ rst_n9 rst_n10 rst_n11 rst_n12 rst_n13 rst_n14 rst_n15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 cal_en0 cal_en1 cal_en2 cal_en3 cal_en4 cal_en5
+ cal_en6 cal_en7 cal_en8 cal_en9 cal_en10 cal_en11 cal_en12 cal_en13 cal_en14 cal_en15 shs shs_n
+ shr shr_n cal_lo cal_hi cal_pre park

* the selects and park are active low in the logic and active high at the pixels, so they take
* the complementary output
Xshift_rst_n0 vdd vddl vss ls_rst_n0 rst_n0 rst_n0_unused level_shifter
Xshift_rst_n1 vdd vddl vss ls_rst_n1 rst_n1 rst_n1_unused level_shifter
Xshift_rst_n2 vdd vddl vss ls_rst_n2 rst_n2 rst_n2_unused level_shifter
Xshift_rst_n3 vdd vddl vss ls_rst_n3 rst_n3 rst_n3_unused level_shifter
Xshift_rst_n4 vdd vddl vss ls_rst_n4 rst_n4 rst_n4_unused level_shifter
Xshift_rst_n5 vdd vddl vss ls_rst_n5 rst_n5 rst_n5_unused level_shifter
Xshift_rst_n6 vdd vddl vss ls_rst_n6 rst_n6 rst_n6_unused level_shifter
Xshift_rst_n7 vdd vddl vss ls_rst_n7 rst_n7 rst_n7_unused level_shifter
Xshift_rst_n8 vdd vddl vss ls_rst_n8 rst_n8 rst_n8_unused level_shifter
Xshift_rst_n9 vdd vddl vss ls_rst_n9 rst_n9 rst_n9_unused level_shifter
Xshift_rst_n10 vdd vddl vss ls_rst_n10 rst_n10 rst_n10_unused level_shifter
Xshift_rst_n11 vdd vddl vss ls_rst_n11 rst_n11 rst_n11_unused level_shifter
Xshift_rst_n12 vdd vddl vss ls_rst_n12 rst_n12 rst_n12_unused level_shifter
Xshift_rst_n13 vdd vddl vss ls_rst_n13 rst_n13 rst_n13_unused level_shifter
Xshift_rst_n14 vdd vddl vss ls_rst_n14 rst_n14 rst_n14_unused level_shifter
Xshift_rst_n15 vdd vddl vss ls_rst_n15 rst_n15 rst_n15_unused level_shifter
Xshift_sel_n0 vdd vddl vss ls_sel_n0 sel_n0_unused sel0 level_shifter
Xshift_sel_n1 vdd vddl vss ls_sel_n1 sel_n1_unused sel1 level_shifter
Xshift_sel_n2 vdd vddl vss ls_sel_n2 sel_n2_unused sel2 level_shifter
Xshift_sel_n3 vdd vddl vss ls_sel_n3 sel_n3_unused sel3 level_shifter
Xshift_sel_n4 vdd vddl vss ls_sel_n4 sel_n4_unused sel4 level_shifter
Xshift_sel_n5 vdd vddl vss ls_sel_n5 sel_n5_unused sel5 level_shifter
Xshift_sel_n6 vdd vddl vss ls_sel_n6 sel_n6_unused sel6 level_shifter
Xshift_sel_n7 vdd vddl vss ls_sel_n7 sel_n7_unused sel7 level_shifter
Xshift_sel_n8 vdd vddl vss ls_sel_n8 sel_n8_unused sel8 level_shifter
Xshift_sel_n9 vdd vddl vss ls_sel_n9 sel_n9_unused sel9 level_shifter
Xshift_sel_n10 vdd vddl vss ls_sel_n10 sel_n10_unused sel10 level_shifter
Xshift_sel_n11 vdd vddl vss ls_sel_n11 sel_n11_unused sel11 level_shifter
Xshift_sel_n12 vdd vddl vss ls_sel_n12 sel_n12_unused sel12 level_shifter
Xshift_sel_n13 vdd vddl vss ls_sel_n13 sel_n13_unused sel13 level_shifter
Xshift_sel_n14 vdd vddl vss ls_sel_n14 sel_n14_unused sel14 level_shifter
Xshift_sel_n15 vdd vddl vss ls_sel_n15 sel_n15_unused sel15 level_shifter
Xshift_cal_en0 vdd vddl vss ls_cal_en0 cal_en0 cal_en0_unused level_shifter
Xshift_cal_en1 vdd vddl vss ls_cal_en1 cal_en1 cal_en1_unused level_shifter
Xshift_cal_en2 vdd vddl vss ls_cal_en2 cal_en2 cal_en2_unused level_shifter
Xshift_cal_en3 vdd vddl vss ls_cal_en3 cal_en3 cal_en3_unused level_shifter
Xshift_cal_en4 vdd vddl vss ls_cal_en4 cal_en4 cal_en4_unused level_shifter
Xshift_cal_en5 vdd vddl vss ls_cal_en5 cal_en5 cal_en5_unused level_shifter
Xshift_cal_en6 vdd vddl vss ls_cal_en6 cal_en6 cal_en6_unused level_shifter
Xshift_cal_en7 vdd vddl vss ls_cal_en7 cal_en7 cal_en7_unused level_shifter
Xshift_cal_en8 vdd vddl vss ls_cal_en8 cal_en8 cal_en8_unused level_shifter
Xshift_cal_en9 vdd vddl vss ls_cal_en9 cal_en9 cal_en9_unused level_shifter
Xshift_cal_en10 vdd vddl vss ls_cal_en10 cal_en10 cal_en10_unused level_shifter
Xshift_cal_en11 vdd vddl vss ls_cal_en11 cal_en11 cal_en11_unused level_shifter
Xshift_cal_en12 vdd vddl vss ls_cal_en12 cal_en12 cal_en12_unused level_shifter
Xshift_cal_en13 vdd vddl vss ls_cal_en13 cal_en13 cal_en13_unused level_shifter
Xshift_cal_en14 vdd vddl vss ls_cal_en14 cal_en14 cal_en14_unused level_shifter
Xshift_cal_en15 vdd vddl vss ls_cal_en15 cal_en15 cal_en15_unused level_shifter
Xshift_shs vdd vddl vss ls_shs shs shs_n level_shifter
Xshift_shr vdd vddl vss ls_shr shr shr_n level_shifter
Xshift_cal_lo vdd vddl vss ls_cal_lo cal_lo cal_lo_unused level_shifter
Xshift_cal_hi vdd vddl vss ls_cal_hi cal_hi cal_hi_unused level_shifter
Xshift_cal_pre vdd vddl vss ls_cal_pre cal_pre cal_pre_unused level_shifter
Xshift_park_n vdd vddl vss ls_park_n park_n_unused park level_shifter
.ends
