* caplux array bench's slots replayed as sources (written by scripts/make_rig.py; edit the script, not this file)
* row 8: image slots at 0, 63, 126 and 189 us
vreplay_rst_n8 replay_rst_n8 0 pwl 0 {vddl*1} 5.950u {vddl*1} 5.955u {vddl*0}
+ 13.450u {vddl*0} 13.455u {vddl*1} 68.950u {vddl*1} 68.955u {vddl*0}
+ 76.450u {vddl*0} 76.455u {vddl*1} 131.950u {vddl*1} 131.955u {vddl*0}
+ 139.450u {vddl*0} 139.455u {vddl*1} 194.950u {vddl*1} 194.955u {vddl*0}
+ 202.450u {vddl*0} 202.455u {vddl*1}
rreplay_rst_n8 replay_rst_n8 ls_rst_n8 1k
vreplay_sel_n8 replay_sel_n8 0 pwl 0 {vddl*1} 0.450u {vddl*1} 0.455u {vddl*0}
+ 13.950u {vddl*0} 13.955u {vddl*1} 63.450u {vddl*1} 63.455u {vddl*0}
+ 76.950u {vddl*0} 76.955u {vddl*1} 126.450u {vddl*1} 126.455u {vddl*0}
+ 139.950u {vddl*0} 139.955u {vddl*1} 189.450u {vddl*1} 189.455u {vddl*0}
+ 202.950u {vddl*0} 202.955u {vddl*1}
rreplay_sel_n8 replay_sel_n8 ls_sel_n8 1k
vreplay_park_n replay_park_n 0 pwl 0 {vddl*0} 0.450u {vddl*0} 0.455u {vddl*1}
+ 13.950u {vddl*1} 13.955u {vddl*0} 63.450u {vddl*0} 63.455u {vddl*1}
+ 76.950u {vddl*1} 76.955u {vddl*0} 126.450u {vddl*0} 126.455u {vddl*1}
+ 139.950u {vddl*1} 139.955u {vddl*0} 189.450u {vddl*0} 189.455u {vddl*1}
+ 202.950u {vddl*1} 202.955u {vddl*0}
rreplay_park_n replay_park_n ls_park_n 1k
vreplay_cal_en8 replay_cal_en8 0 pwl 0 {vddl*0}
rreplay_cal_en8 replay_cal_en8 ls_cal_en8 1k
vreplay_shs replay_shs 0 pwl 0 {vddl*0} 0.450u {vddl*0} 0.455u {vddl*1}
+ 5.450u {vddl*1} 5.455u {vddl*0} 63.450u {vddl*0} 63.455u {vddl*1}
+ 68.450u {vddl*1} 68.455u {vddl*0} 126.450u {vddl*0} 126.455u {vddl*1}
+ 131.450u {vddl*1} 131.455u {vddl*0} 189.450u {vddl*0} 189.455u {vddl*1}
+ 194.450u {vddl*1} 194.455u {vddl*0}
rreplay_shs replay_shs ls_shs 1k
vreplay_shr replay_shr 0 pwl 0 {vddl*0} 5.950u {vddl*0} 5.955u {vddl*1}
+ 10.950u {vddl*1} 10.955u {vddl*0} 68.950u {vddl*0} 68.955u {vddl*1}
+ 73.950u {vddl*1} 73.955u {vddl*0} 131.950u {vddl*0} 131.955u {vddl*1}
+ 136.950u {vddl*1} 136.955u {vddl*0} 194.950u {vddl*0} 194.955u {vddl*1}
+ 199.950u {vddl*1} 199.955u {vddl*0}
rreplay_shr replay_shr ls_shr 1k
vreplay_cal_pre replay_cal_pre 0 pwl 0 {vddl*1}
rreplay_cal_pre replay_cal_pre ls_cal_pre 1k
vreplay_cal_lo replay_cal_lo 0 pwl 0 {vddl*1}
rreplay_cal_lo replay_cal_lo ls_cal_lo 1k
vreplay_cal_hi replay_cal_hi 0 pwl 0 {vddl*0}
rreplay_cal_hi replay_cal_hi ls_cal_hi 1k
rhold_rst_n0 hold_high ls_rst_n0 1k
rhold_rst_n1 hold_high ls_rst_n1 1k
rhold_rst_n2 hold_high ls_rst_n2 1k
rhold_rst_n3 hold_high ls_rst_n3 1k
rhold_rst_n4 hold_high ls_rst_n4 1k
rhold_rst_n5 hold_high ls_rst_n5 1k
rhold_rst_n6 hold_high ls_rst_n6 1k
rhold_rst_n7 hold_high ls_rst_n7 1k
rhold_rst_n9 hold_high ls_rst_n9 1k
rhold_rst_n10 hold_high ls_rst_n10 1k
rhold_rst_n11 hold_high ls_rst_n11 1k
rhold_rst_n12 hold_high ls_rst_n12 1k
rhold_rst_n13 hold_high ls_rst_n13 1k
rhold_rst_n14 hold_high ls_rst_n14 1k
rhold_rst_n15 hold_high ls_rst_n15 1k
rhold_sel_n0 hold_high ls_sel_n0 1k
rhold_sel_n1 hold_high ls_sel_n1 1k
rhold_sel_n2 hold_high ls_sel_n2 1k
rhold_sel_n3 hold_high ls_sel_n3 1k
rhold_sel_n4 hold_high ls_sel_n4 1k
rhold_sel_n5 hold_high ls_sel_n5 1k
rhold_sel_n6 hold_high ls_sel_n6 1k
rhold_sel_n7 hold_high ls_sel_n7 1k
rhold_sel_n9 hold_high ls_sel_n9 1k
rhold_sel_n10 hold_high ls_sel_n10 1k
rhold_sel_n11 hold_high ls_sel_n11 1k
rhold_sel_n12 hold_high ls_sel_n12 1k
rhold_sel_n13 hold_high ls_sel_n13 1k
rhold_sel_n14 hold_high ls_sel_n14 1k
rhold_sel_n15 hold_high ls_sel_n15 1k
rhold_cal_en0 hold_low ls_cal_en0 1k
rhold_cal_en1 hold_low ls_cal_en1 1k
rhold_cal_en2 hold_low ls_cal_en2 1k
rhold_cal_en3 hold_low ls_cal_en3 1k
rhold_cal_en4 hold_low ls_cal_en4 1k
rhold_cal_en5 hold_low ls_cal_en5 1k
rhold_cal_en6 hold_low ls_cal_en6 1k
rhold_cal_en7 hold_low ls_cal_en7 1k
rhold_cal_en9 hold_low ls_cal_en9 1k
rhold_cal_en10 hold_low ls_cal_en10 1k
rhold_cal_en11 hold_low ls_cal_en11 1k
rhold_cal_en12 hold_low ls_cal_en12 1k
rhold_cal_en13 hold_low ls_cal_en13 1k
rhold_cal_en14 hold_low ls_cal_en14 1k
rhold_cal_en15 hold_low ls_cal_en15 1k
vhold_high hold_high 0 {vddl}
vhold_low hold_low 0 0
