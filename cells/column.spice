* caplux column slice (written by scripts/make_column.py; edit the script, not this file)
.subckt column vdd vss vlog vref bias_sink bias_sample bias_buffer bias_cal out pd0 pd1 pd2 pd3 pd4
+ pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 rst_n0 rst_n1 rst_n2 rst_n3 rst_n4 rst_n5 rst_n6
+ rst_n7 rst_n8 rst_n9 rst_n10 rst_n11 rst_n12 rst_n13 rst_n14 rst_n15 sel0 sel1 sel2 sel3 sel4 sel5
+ sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 cal_en0 cal_en1 cal_en2 cal_en3 cal_en4
+ cal_en5 cal_en6 cal_en7 cal_en8 cal_en9 cal_en10 cal_en11 cal_en12 cal_en13 cal_en14 cal_en15 shs
+ shs_n shr shr_n cal_lo cal_hi cal_pre park

* pixels
Xpixel0 vdd vss vlog pd0 col cal rst_n0 sel0 cal_en0 pixel
Xpixel1 vdd vss vlog pd1 col cal rst_n1 sel1 cal_en1 pixel
Xpixel2 vdd vss vlog pd2 col cal rst_n2 sel2 cal_en2 pixel
Xpixel3 vdd vss vlog pd3 col cal rst_n3 sel3 cal_en3 pixel
Xpixel4 vdd vss vlog pd4 col cal rst_n4 sel4 cal_en4 pixel
Xpixel5 vdd vss vlog pd5 col cal rst_n5 sel5 cal_en5 pixel
Xpixel6 vdd vss vlog pd6 col cal rst_n6 sel6 cal_en6 pixel
Xpixel7 vdd vss vlog pd7 col cal rst_n7 sel7 cal_en7 pixel
Xpixel8 vdd vss vlog pd8 col cal rst_n8 sel8 cal_en8 pixel
Xpixel9 vdd vss vlog pd9 col cal rst_n9 sel9 cal_en9 pixel
Xpixel10 vdd vss vlog pd10 col cal rst_n10 sel10 cal_en10 pixel
Xpixel11 vdd vss vlog pd11 col cal rst_n11 sel11 cal_en11 pixel
Xpixel12 vdd vss vlog pd12 col cal rst_n12 sel12 cal_en12 pixel
Xpixel13 vdd vss vlog pd13 col cal rst_n13 sel13 cal_en13 pixel
Xpixel14 vdd vss vlog pd14 col cal rst_n14 sel14 cal_en14 pixel
Xpixel15 vdd vss vlog pd15 col cal rst_n15 sel15 cal_en15 pixel

* dummy row, held in reset, keeps the column at the reset level while no row is selected
Xpark vdd vss vlog park_pd col cal vss park vss pixel

* top dummy row, held in reset and never selected, so both ends of the array are dummies
Xtop vdd vss vlog top_pd col cal vss vss vss pixel

* column blocks, each holding only the slaves of its bias line
Xsink vdd col bias_sink vss column_sink
Xsample vdd vss col shs shs_n shr shr_n bias_sample vs vr sampling_pair
Xbuffer vdd vss vs vr vref bias_buffer out buffer
Xcal vdd vss cal bias_cal cal_lo cal_hi cal_pre calibration_source
.ends
