* caplux cal bench's slots replayed as sources (written by scripts/make_rig.py; edit the script, not this file)
* row 15: image at 5 us, image at 131 us, image at 257 us, log_low at 383 us, log_high at 509 us; cal_hi from 460 us
vreplay_rst_n15 replay_rst_n15 0 pwl 0 {vddl*1} 10.950u {vddl*1} 10.955u {vddl*0}
+ 18.450u {vddl*0} 18.455u {vddl*1} 136.950u {vddl*1} 136.955u {vddl*0}
+ 144.450u {vddl*0} 144.455u {vddl*1} 262.950u {vddl*1} 262.955u {vddl*0}
+ 270.450u {vddl*0} 270.455u {vddl*1} 383.450u {vddl*1} 383.455u {vddl*0}
+ 385.450u {vddl*0} 385.455u {vddl*1} 430.950u {vddl*1} 430.955u {vddl*0}
+ 438.450u {vddl*0} 438.455u {vddl*1} 509.450u {vddl*1} 509.455u {vddl*0}
+ 511.450u {vddl*0} 511.455u {vddl*1} 556.950u {vddl*1} 556.955u {vddl*0}
+ 564.450u {vddl*0} 564.455u {vddl*1}
rreplay_rst_n15 replay_rst_n15 ls_rst_n15 1k
vreplay_sel_n15 replay_sel_n15 0 pwl 0 {vddl*1} 5.450u {vddl*1} 5.455u {vddl*0}
+ 18.950u {vddl*0} 18.955u {vddl*1} 131.450u {vddl*1} 131.455u {vddl*0}
+ 144.950u {vddl*0} 144.955u {vddl*1} 257.450u {vddl*1} 257.455u {vddl*0}
+ 270.950u {vddl*0} 270.955u {vddl*1} 425.450u {vddl*1} 425.455u {vddl*0}
+ 438.950u {vddl*0} 438.955u {vddl*1} 551.450u {vddl*1} 551.455u {vddl*0}
+ 564.950u {vddl*0} 564.955u {vddl*1}
rreplay_sel_n15 replay_sel_n15 ls_sel_n15 1k
vreplay_park_n replay_park_n 0 pwl 0 {vddl*0} 5.450u {vddl*0} 5.455u {vddl*1}
+ 18.950u {vddl*1} 18.955u {vddl*0} 131.450u {vddl*0} 131.455u {vddl*1}
+ 144.950u {vddl*1} 144.955u {vddl*0} 257.450u {vddl*0} 257.455u {vddl*1}
+ 270.950u {vddl*1} 270.955u {vddl*0} 425.450u {vddl*0} 425.455u {vddl*1}
+ 438.950u {vddl*1} 438.955u {vddl*0} 551.450u {vddl*0} 551.455u {vddl*1}
+ 564.950u {vddl*1} 564.955u {vddl*0}
rreplay_park_n replay_park_n ls_park_n 1k
vreplay_cal_en15 replay_cal_en15 0 pwl 0 {vddl*0} 383.450u {vddl*0} 383.455u {vddl*1}
+ 430.950u {vddl*1} 430.955u {vddl*0} 509.450u {vddl*0} 509.455u {vddl*1}
+ 556.950u {vddl*1} 556.955u {vddl*0}
rreplay_cal_en15 replay_cal_en15 ls_cal_en15 1k
vreplay_shs replay_shs 0 pwl 0 {vddl*0} 5.450u {vddl*0} 5.455u {vddl*1}
+ 10.450u {vddl*1} 10.455u {vddl*0} 131.450u {vddl*0} 131.455u {vddl*1}
+ 136.450u {vddl*1} 136.455u {vddl*0} 257.450u {vddl*0} 257.455u {vddl*1}
+ 262.450u {vddl*1} 262.455u {vddl*0} 425.450u {vddl*0} 425.455u {vddl*1}
+ 430.450u {vddl*1} 430.455u {vddl*0} 551.450u {vddl*0} 551.455u {vddl*1}
+ 556.450u {vddl*1} 556.455u {vddl*0}
rreplay_shs replay_shs ls_shs 1k
vreplay_shr replay_shr 0 pwl 0 {vddl*0} 10.950u {vddl*0} 10.955u {vddl*1}
+ 15.950u {vddl*1} 15.955u {vddl*0} 136.950u {vddl*0} 136.955u {vddl*1}
+ 141.950u {vddl*1} 141.955u {vddl*0} 262.950u {vddl*0} 262.955u {vddl*1}
+ 267.950u {vddl*1} 267.955u {vddl*0} 430.950u {vddl*0} 430.955u {vddl*1}
+ 435.950u {vddl*1} 435.955u {vddl*0} 556.950u {vddl*0} 556.955u {vddl*1}
+ 561.950u {vddl*1} 561.955u {vddl*0}
rreplay_shr replay_shr ls_shr 1k
vreplay_cal_pre replay_cal_pre 0 pwl 0 {vddl*1} 384.450u {vddl*1} 384.455u {vddl*0}
+ 431.450u {vddl*0} 431.455u {vddl*1} 510.450u {vddl*1} 510.455u {vddl*0}
+ 557.450u {vddl*0} 557.455u {vddl*1}
rreplay_cal_pre replay_cal_pre ls_cal_pre 1k
vreplay_cal_lo replay_cal_lo 0 pwl 0 {vddl*1} 460.450u {vddl*1} 460.455u {vddl*0}
rreplay_cal_lo replay_cal_lo ls_cal_lo 1k
vreplay_cal_hi replay_cal_hi 0 pwl 0 {vddl*0} 460.450u {vddl*0} 460.455u {vddl*1}
rreplay_cal_hi replay_cal_hi ls_cal_hi 1k
rhold_rst_n0 hold_high ls_rst_n0 1k
rhold_rst_n1 hold_high ls_rst_n1 1k
rhold_rst_n2 hold_high ls_rst_n2 1k
rhold_rst_n3 hold_high ls_rst_n3 1k
rhold_rst_n4 hold_high ls_rst_n4 1k
rhold_rst_n5 hold_high ls_rst_n5 1k
rhold_rst_n6 hold_high ls_rst_n6 1k
rhold_rst_n7 hold_high ls_rst_n7 1k
rhold_rst_n8 hold_high ls_rst_n8 1k
rhold_rst_n9 hold_high ls_rst_n9 1k
rhold_rst_n10 hold_high ls_rst_n10 1k
rhold_rst_n11 hold_high ls_rst_n11 1k
rhold_rst_n12 hold_high ls_rst_n12 1k
rhold_rst_n13 hold_high ls_rst_n13 1k
rhold_rst_n14 hold_high ls_rst_n14 1k
rhold_sel_n0 hold_high ls_sel_n0 1k
rhold_sel_n1 hold_high ls_sel_n1 1k
rhold_sel_n2 hold_high ls_sel_n2 1k
rhold_sel_n3 hold_high ls_sel_n3 1k
rhold_sel_n4 hold_high ls_sel_n4 1k
rhold_sel_n5 hold_high ls_sel_n5 1k
rhold_sel_n6 hold_high ls_sel_n6 1k
rhold_sel_n7 hold_high ls_sel_n7 1k
rhold_sel_n8 hold_high ls_sel_n8 1k
rhold_sel_n9 hold_high ls_sel_n9 1k
rhold_sel_n10 hold_high ls_sel_n10 1k
rhold_sel_n11 hold_high ls_sel_n11 1k
rhold_sel_n12 hold_high ls_sel_n12 1k
rhold_sel_n13 hold_high ls_sel_n13 1k
rhold_sel_n14 hold_high ls_sel_n14 1k
rhold_cal_en0 hold_low ls_cal_en0 1k
rhold_cal_en1 hold_low ls_cal_en1 1k
rhold_cal_en2 hold_low ls_cal_en2 1k
rhold_cal_en3 hold_low ls_cal_en3 1k
rhold_cal_en4 hold_low ls_cal_en4 1k
rhold_cal_en5 hold_low ls_cal_en5 1k
rhold_cal_en6 hold_low ls_cal_en6 1k
rhold_cal_en7 hold_low ls_cal_en7 1k
rhold_cal_en8 hold_low ls_cal_en8 1k
rhold_cal_en9 hold_low ls_cal_en9 1k
rhold_cal_en10 hold_low ls_cal_en10 1k
rhold_cal_en11 hold_low ls_cal_en11 1k
rhold_cal_en12 hold_low ls_cal_en12 1k
rhold_cal_en13 hold_low ls_cal_en13 1k
rhold_cal_en14 hold_low ls_cal_en14 1k
vhold_high hold_high 0 {vddl}
vhold_low hold_low 0 0
