* caplux row crosstalk bench's slots and light as sources (written by scripts/make_row_crosstalk.py; edit the script, not this file)
* test rows 7 and 8; background dark; dark; bright; the last out is taken at 4162.000 us
vreplay_rst_n0 replay_rst_n0 0 pwl 0 {vddl*0} 2.000u {vddl*0} 2.005u {vddl*1}
+ 577.950u {vddl*1} 577.955u {vddl*0} 585.450u {vddl*0} 585.455u {vddl*1}
+ 1585.950u {vddl*1} 1585.955u {vddl*0} 1593.450u {vddl*0} 1593.455u {vddl*1}
+ 2593.950u {vddl*1} 2593.955u {vddl*0} 2601.450u {vddl*0} 2601.455u {vddl*1}
+ 3601.950u {vddl*1} 3601.955u {vddl*0} 3609.450u {vddl*0} 3609.455u {vddl*1}
rreplay_rst_n0 replay_rst_n0 ls_rst_n0 1k
vreplay_rst_n1 replay_rst_n1 0 pwl 0 {vddl*0} 2.000u {vddl*0} 2.005u {vddl*1}
+ 640.950u {vddl*1} 640.955u {vddl*0} 648.450u {vddl*0} 648.455u {vddl*1}
+ 1648.950u {vddl*1} 1648.955u {vddl*0} 1656.450u {vddl*0} 1656.455u {vddl*1}
+ 2656.950u {vddl*1} 2656.955u {vddl*0} 2664.450u {vddl*0} 2664.455u {vddl*1}
+ 3664.950u {vddl*1} 3664.955u {vddl*0} 3672.450u {vddl*0} 3672.455u {vddl*1}
rreplay_rst_n1 replay_rst_n1 ls_rst_n1 1k
vreplay_rst_n2 replay_rst_n2 0 pwl 0 {vddl*0} 2.000u {vddl*0} 2.005u {vddl*1}
+ 703.950u {vddl*1} 703.955u {vddl*0} 711.450u {vddl*0} 711.455u {vddl*1}
+ 1711.950u {vddl*1} 1711.955u {vddl*0} 1719.450u {vddl*0} 1719.455u {vddl*1}
+ 2719.950u {vddl*1} 2719.955u {vddl*0} 2727.450u {vddl*0} 2727.455u {vddl*1}
+ 3727.950u {vddl*1} 3727.955u {vddl*0} 3735.450u {vddl*0} 3735.455u {vddl*1}
rreplay_rst_n2 replay_rst_n2 ls_rst_n2 1k
vreplay_rst_n3 replay_rst_n3 0 pwl 0 {vddl*0} 2.000u {vddl*0} 2.005u {vddl*1}
+ 766.950u {vddl*1} 766.955u {vddl*0} 774.450u {vddl*0} 774.455u {vddl*1}
+ 1774.950u {vddl*1} 1774.955u {vddl*0} 1782.450u {vddl*0} 1782.455u {vddl*1}
+ 2782.950u {vddl*1} 2782.955u {vddl*0} 2790.450u {vddl*0} 2790.455u {vddl*1}
+ 3790.950u {vddl*1} 3790.955u {vddl*0} 3798.450u {vddl*0} 3798.455u {vddl*1}
rreplay_rst_n3 replay_rst_n3 ls_rst_n3 1k
vreplay_rst_n4 replay_rst_n4 0 pwl 0 {vddl*0} 2.000u {vddl*0} 2.005u {vddl*1}
+ 829.950u {vddl*1} 829.955u {vddl*0} 837.450u {vddl*0} 837.455u {vddl*1}
+ 1837.950u {vddl*1} 1837.955u {vddl*0} 1845.450u {vddl*0} 1845.455u {vddl*1}
+ 2845.950u {vddl*1} 2845.955u {vddl*0} 2853.450u {vddl*0} 2853.455u {vddl*1}
+ 3853.950u {vddl*1} 3853.955u {vddl*0} 3861.450u {vddl*0} 3861.455u {vddl*1}
rreplay_rst_n4 replay_rst_n4 ls_rst_n4 1k
vreplay_rst_n5 replay_rst_n5 0 pwl 0 {vddl*0} 2.000u {vddl*0} 2.005u {vddl*1}
+ 892.950u {vddl*1} 892.955u {vddl*0} 900.450u {vddl*0} 900.455u {vddl*1}
+ 1900.950u {vddl*1} 1900.955u {vddl*0} 1908.450u {vddl*0} 1908.455u {vddl*1}
+ 2908.950u {vddl*1} 2908.955u {vddl*0} 2916.450u {vddl*0} 2916.455u {vddl*1}
+ 3916.950u {vddl*1} 3916.955u {vddl*0} 3924.450u {vddl*0} 3924.455u {vddl*1}
rreplay_rst_n5 replay_rst_n5 ls_rst_n5 1k
vreplay_rst_n6 replay_rst_n6 0 pwl 0 {vddl*0} 2.000u {vddl*0} 2.005u {vddl*1}
+ 955.950u {vddl*1} 955.955u {vddl*0} 963.450u {vddl*0} 963.455u {vddl*1}
+ 1963.950u {vddl*1} 1963.955u {vddl*0} 1971.450u {vddl*0} 1971.455u {vddl*1}
+ 2971.950u {vddl*1} 2971.955u {vddl*0} 2979.450u {vddl*0} 2979.455u {vddl*1}
+ 3979.950u {vddl*1} 3979.955u {vddl*0} 3987.450u {vddl*0} 3987.455u {vddl*1}
rreplay_rst_n6 replay_rst_n6 ls_rst_n6 1k
vreplay_rst_n7 replay_rst_n7 0 pwl 0 {vddl*0} 2.000u {vddl*0} 2.005u {vddl*1}
+ 10.950u {vddl*1} 10.955u {vddl*0} 18.450u {vddl*0} 18.455u {vddl*1}
+ 1018.950u {vddl*1} 1018.955u {vddl*0} 1026.450u {vddl*0} 1026.455u {vddl*1}
+ 2026.950u {vddl*1} 2026.955u {vddl*0} 2034.450u {vddl*0} 2034.455u {vddl*1}
+ 3034.950u {vddl*1} 3034.955u {vddl*0} 3042.450u {vddl*0} 3042.455u {vddl*1}
+ 4042.950u {vddl*1} 4042.955u {vddl*0} 4050.450u {vddl*0} 4050.455u {vddl*1}
rreplay_rst_n7 replay_rst_n7 ls_rst_n7 1k
vreplay_rst_n8 replay_rst_n8 0 pwl 0 {vddl*0} 2.000u {vddl*0} 2.005u {vddl*1}
+ 73.950u {vddl*1} 73.955u {vddl*0} 81.450u {vddl*0} 81.455u {vddl*1}
+ 1081.950u {vddl*1} 1081.955u {vddl*0} 1089.450u {vddl*0} 1089.455u {vddl*1}
+ 2089.950u {vddl*1} 2089.955u {vddl*0} 2097.450u {vddl*0} 2097.455u {vddl*1}
+ 3097.950u {vddl*1} 3097.955u {vddl*0} 3105.450u {vddl*0} 3105.455u {vddl*1}
+ 4105.950u {vddl*1} 4105.955u {vddl*0} 4113.450u {vddl*0} 4113.455u {vddl*1}
rreplay_rst_n8 replay_rst_n8 ls_rst_n8 1k
vreplay_rst_n9 replay_rst_n9 0 pwl 0 {vddl*0} 2.000u {vddl*0} 2.005u {vddl*1}
+ 136.950u {vddl*1} 136.955u {vddl*0} 144.450u {vddl*0} 144.455u {vddl*1}
+ 1144.950u {vddl*1} 1144.955u {vddl*0} 1152.450u {vddl*0} 1152.455u {vddl*1}
+ 2152.950u {vddl*1} 2152.955u {vddl*0} 2160.450u {vddl*0} 2160.455u {vddl*1}
+ 3160.950u {vddl*1} 3160.955u {vddl*0} 3168.450u {vddl*0} 3168.455u {vddl*1}
rreplay_rst_n9 replay_rst_n9 ls_rst_n9 1k
vreplay_rst_n10 replay_rst_n10 0 pwl 0 {vddl*0} 2.000u {vddl*0} 2.005u {vddl*1}
+ 199.950u {vddl*1} 199.955u {vddl*0} 207.450u {vddl*0} 207.455u {vddl*1}
+ 1207.950u {vddl*1} 1207.955u {vddl*0} 1215.450u {vddl*0} 1215.455u {vddl*1}
+ 2215.950u {vddl*1} 2215.955u {vddl*0} 2223.450u {vddl*0} 2223.455u {vddl*1}
+ 3223.950u {vddl*1} 3223.955u {vddl*0} 3231.450u {vddl*0} 3231.455u {vddl*1}
rreplay_rst_n10 replay_rst_n10 ls_rst_n10 1k
vreplay_rst_n11 replay_rst_n11 0 pwl 0 {vddl*0} 2.000u {vddl*0} 2.005u {vddl*1}
+ 262.950u {vddl*1} 262.955u {vddl*0} 270.450u {vddl*0} 270.455u {vddl*1}
+ 1270.950u {vddl*1} 1270.955u {vddl*0} 1278.450u {vddl*0} 1278.455u {vddl*1}
+ 2278.950u {vddl*1} 2278.955u {vddl*0} 2286.450u {vddl*0} 2286.455u {vddl*1}
+ 3286.950u {vddl*1} 3286.955u {vddl*0} 3294.450u {vddl*0} 3294.455u {vddl*1}
rreplay_rst_n11 replay_rst_n11 ls_rst_n11 1k
vreplay_rst_n12 replay_rst_n12 0 pwl 0 {vddl*0} 2.000u {vddl*0} 2.005u {vddl*1}
+ 325.950u {vddl*1} 325.955u {vddl*0} 333.450u {vddl*0} 333.455u {vddl*1}
+ 1333.950u {vddl*1} 1333.955u {vddl*0} 1341.450u {vddl*0} 1341.455u {vddl*1}
+ 2341.950u {vddl*1} 2341.955u {vddl*0} 2349.450u {vddl*0} 2349.455u {vddl*1}
+ 3349.950u {vddl*1} 3349.955u {vddl*0} 3357.450u {vddl*0} 3357.455u {vddl*1}
rreplay_rst_n12 replay_rst_n12 ls_rst_n12 1k
vreplay_rst_n13 replay_rst_n13 0 pwl 0 {vddl*0} 2.000u {vddl*0} 2.005u {vddl*1}
+ 388.950u {vddl*1} 388.955u {vddl*0} 396.450u {vddl*0} 396.455u {vddl*1}
+ 1396.950u {vddl*1} 1396.955u {vddl*0} 1404.450u {vddl*0} 1404.455u {vddl*1}
+ 2404.950u {vddl*1} 2404.955u {vddl*0} 2412.450u {vddl*0} 2412.455u {vddl*1}
+ 3412.950u {vddl*1} 3412.955u {vddl*0} 3420.450u {vddl*0} 3420.455u {vddl*1}
rreplay_rst_n13 replay_rst_n13 ls_rst_n13 1k
vreplay_rst_n14 replay_rst_n14 0 pwl 0 {vddl*0} 2.000u {vddl*0} 2.005u {vddl*1}
+ 451.950u {vddl*1} 451.955u {vddl*0} 459.450u {vddl*0} 459.455u {vddl*1}
+ 1459.950u {vddl*1} 1459.955u {vddl*0} 1467.450u {vddl*0} 1467.455u {vddl*1}
+ 2467.950u {vddl*1} 2467.955u {vddl*0} 2475.450u {vddl*0} 2475.455u {vddl*1}
+ 3475.950u {vddl*1} 3475.955u {vddl*0} 3483.450u {vddl*0} 3483.455u {vddl*1}
rreplay_rst_n14 replay_rst_n14 ls_rst_n14 1k
vreplay_rst_n15 replay_rst_n15 0 pwl 0 {vddl*0} 2.000u {vddl*0} 2.005u {vddl*1}
+ 514.950u {vddl*1} 514.955u {vddl*0} 522.450u {vddl*0} 522.455u {vddl*1}
+ 1522.950u {vddl*1} 1522.955u {vddl*0} 1530.450u {vddl*0} 1530.455u {vddl*1}
+ 2530.950u {vddl*1} 2530.955u {vddl*0} 2538.450u {vddl*0} 2538.455u {vddl*1}
+ 3538.950u {vddl*1} 3538.955u {vddl*0} 3546.450u {vddl*0} 3546.455u {vddl*1}
rreplay_rst_n15 replay_rst_n15 ls_rst_n15 1k
vreplay_sel_n0 replay_sel_n0 0 pwl 0 {vddl*1} 572.450u {vddl*1} 572.455u {vddl*0}
+ 585.950u {vddl*0} 585.955u {vddl*1} 1580.450u {vddl*1} 1580.455u {vddl*0}
+ 1593.950u {vddl*0} 1593.955u {vddl*1} 2588.450u {vddl*1} 2588.455u {vddl*0}
+ 2601.950u {vddl*0} 2601.955u {vddl*1} 3596.450u {vddl*1} 3596.455u {vddl*0}
+ 3609.950u {vddl*0} 3609.955u {vddl*1}
rreplay_sel_n0 replay_sel_n0 ls_sel_n0 1k
vreplay_sel_n1 replay_sel_n1 0 pwl 0 {vddl*1} 635.450u {vddl*1} 635.455u {vddl*0}
+ 648.950u {vddl*0} 648.955u {vddl*1} 1643.450u {vddl*1} 1643.455u {vddl*0}
+ 1656.950u {vddl*0} 1656.955u {vddl*1} 2651.450u {vddl*1} 2651.455u {vddl*0}
+ 2664.950u {vddl*0} 2664.955u {vddl*1} 3659.450u {vddl*1} 3659.455u {vddl*0}
+ 3672.950u {vddl*0} 3672.955u {vddl*1}
rreplay_sel_n1 replay_sel_n1 ls_sel_n1 1k
vreplay_sel_n2 replay_sel_n2 0 pwl 0 {vddl*1} 698.450u {vddl*1} 698.455u {vddl*0}
+ 711.950u {vddl*0} 711.955u {vddl*1} 1706.450u {vddl*1} 1706.455u {vddl*0}
+ 1719.950u {vddl*0} 1719.955u {vddl*1} 2714.450u {vddl*1} 2714.455u {vddl*0}
+ 2727.950u {vddl*0} 2727.955u {vddl*1} 3722.450u {vddl*1} 3722.455u {vddl*0}
+ 3735.950u {vddl*0} 3735.955u {vddl*1}
rreplay_sel_n2 replay_sel_n2 ls_sel_n2 1k
vreplay_sel_n3 replay_sel_n3 0 pwl 0 {vddl*1} 761.450u {vddl*1} 761.455u {vddl*0}
+ 774.950u {vddl*0} 774.955u {vddl*1} 1769.450u {vddl*1} 1769.455u {vddl*0}
+ 1782.950u {vddl*0} 1782.955u {vddl*1} 2777.450u {vddl*1} 2777.455u {vddl*0}
+ 2790.950u {vddl*0} 2790.955u {vddl*1} 3785.450u {vddl*1} 3785.455u {vddl*0}
+ 3798.950u {vddl*0} 3798.955u {vddl*1}
rreplay_sel_n3 replay_sel_n3 ls_sel_n3 1k
vreplay_sel_n4 replay_sel_n4 0 pwl 0 {vddl*1} 824.450u {vddl*1} 824.455u {vddl*0}
+ 837.950u {vddl*0} 837.955u {vddl*1} 1832.450u {vddl*1} 1832.455u {vddl*0}
+ 1845.950u {vddl*0} 1845.955u {vddl*1} 2840.450u {vddl*1} 2840.455u {vddl*0}
+ 2853.950u {vddl*0} 2853.955u {vddl*1} 3848.450u {vddl*1} 3848.455u {vddl*0}
+ 3861.950u {vddl*0} 3861.955u {vddl*1}
rreplay_sel_n4 replay_sel_n4 ls_sel_n4 1k
vreplay_sel_n5 replay_sel_n5 0 pwl 0 {vddl*1} 887.450u {vddl*1} 887.455u {vddl*0}
+ 900.950u {vddl*0} 900.955u {vddl*1} 1895.450u {vddl*1} 1895.455u {vddl*0}
+ 1908.950u {vddl*0} 1908.955u {vddl*1} 2903.450u {vddl*1} 2903.455u {vddl*0}
+ 2916.950u {vddl*0} 2916.955u {vddl*1} 3911.450u {vddl*1} 3911.455u {vddl*0}
+ 3924.950u {vddl*0} 3924.955u {vddl*1}
rreplay_sel_n5 replay_sel_n5 ls_sel_n5 1k
vreplay_sel_n6 replay_sel_n6 0 pwl 0 {vddl*1} 950.450u {vddl*1} 950.455u {vddl*0}
+ 963.950u {vddl*0} 963.955u {vddl*1} 1958.450u {vddl*1} 1958.455u {vddl*0}
+ 1971.950u {vddl*0} 1971.955u {vddl*1} 2966.450u {vddl*1} 2966.455u {vddl*0}
+ 2979.950u {vddl*0} 2979.955u {vddl*1} 3974.450u {vddl*1} 3974.455u {vddl*0}
+ 3987.950u {vddl*0} 3987.955u {vddl*1}
rreplay_sel_n6 replay_sel_n6 ls_sel_n6 1k
vreplay_sel_n7 replay_sel_n7 0 pwl 0 {vddl*1} 5.450u {vddl*1} 5.455u {vddl*0}
+ 18.950u {vddl*0} 18.955u {vddl*1} 1013.450u {vddl*1} 1013.455u {vddl*0}
+ 1026.950u {vddl*0} 1026.955u {vddl*1} 2021.450u {vddl*1} 2021.455u {vddl*0}
+ 2034.950u {vddl*0} 2034.955u {vddl*1} 3029.450u {vddl*1} 3029.455u {vddl*0}
+ 3042.950u {vddl*0} 3042.955u {vddl*1} 4037.450u {vddl*1} 4037.455u {vddl*0}
+ 4050.950u {vddl*0} 4050.955u {vddl*1}
rreplay_sel_n7 replay_sel_n7 ls_sel_n7 1k
vreplay_sel_n8 replay_sel_n8 0 pwl 0 {vddl*1} 68.450u {vddl*1} 68.455u {vddl*0}
+ 81.950u {vddl*0} 81.955u {vddl*1} 1076.450u {vddl*1} 1076.455u {vddl*0}
+ 1089.950u {vddl*0} 1089.955u {vddl*1} 2084.450u {vddl*1} 2084.455u {vddl*0}
+ 2097.950u {vddl*0} 2097.955u {vddl*1} 3092.450u {vddl*1} 3092.455u {vddl*0}
+ 3105.950u {vddl*0} 3105.955u {vddl*1} 4100.450u {vddl*1} 4100.455u {vddl*0}
+ 4113.950u {vddl*0} 4113.955u {vddl*1}
rreplay_sel_n8 replay_sel_n8 ls_sel_n8 1k
vreplay_sel_n9 replay_sel_n9 0 pwl 0 {vddl*1} 131.450u {vddl*1} 131.455u {vddl*0}
+ 144.950u {vddl*0} 144.955u {vddl*1} 1139.450u {vddl*1} 1139.455u {vddl*0}
+ 1152.950u {vddl*0} 1152.955u {vddl*1} 2147.450u {vddl*1} 2147.455u {vddl*0}
+ 2160.950u {vddl*0} 2160.955u {vddl*1} 3155.450u {vddl*1} 3155.455u {vddl*0}
+ 3168.950u {vddl*0} 3168.955u {vddl*1}
rreplay_sel_n9 replay_sel_n9 ls_sel_n9 1k
vreplay_sel_n10 replay_sel_n10 0 pwl 0 {vddl*1} 194.450u {vddl*1} 194.455u {vddl*0}
+ 207.950u {vddl*0} 207.955u {vddl*1} 1202.450u {vddl*1} 1202.455u {vddl*0}
+ 1215.950u {vddl*0} 1215.955u {vddl*1} 2210.450u {vddl*1} 2210.455u {vddl*0}
+ 2223.950u {vddl*0} 2223.955u {vddl*1} 3218.450u {vddl*1} 3218.455u {vddl*0}
+ 3231.950u {vddl*0} 3231.955u {vddl*1}
rreplay_sel_n10 replay_sel_n10 ls_sel_n10 1k
vreplay_sel_n11 replay_sel_n11 0 pwl 0 {vddl*1} 257.450u {vddl*1} 257.455u {vddl*0}
+ 270.950u {vddl*0} 270.955u {vddl*1} 1265.450u {vddl*1} 1265.455u {vddl*0}
+ 1278.950u {vddl*0} 1278.955u {vddl*1} 2273.450u {vddl*1} 2273.455u {vddl*0}
+ 2286.950u {vddl*0} 2286.955u {vddl*1} 3281.450u {vddl*1} 3281.455u {vddl*0}
+ 3294.950u {vddl*0} 3294.955u {vddl*1}
rreplay_sel_n11 replay_sel_n11 ls_sel_n11 1k
vreplay_sel_n12 replay_sel_n12 0 pwl 0 {vddl*1} 320.450u {vddl*1} 320.455u {vddl*0}
+ 333.950u {vddl*0} 333.955u {vddl*1} 1328.450u {vddl*1} 1328.455u {vddl*0}
+ 1341.950u {vddl*0} 1341.955u {vddl*1} 2336.450u {vddl*1} 2336.455u {vddl*0}
+ 2349.950u {vddl*0} 2349.955u {vddl*1} 3344.450u {vddl*1} 3344.455u {vddl*0}
+ 3357.950u {vddl*0} 3357.955u {vddl*1}
rreplay_sel_n12 replay_sel_n12 ls_sel_n12 1k
vreplay_sel_n13 replay_sel_n13 0 pwl 0 {vddl*1} 383.450u {vddl*1} 383.455u {vddl*0}
+ 396.950u {vddl*0} 396.955u {vddl*1} 1391.450u {vddl*1} 1391.455u {vddl*0}
+ 1404.950u {vddl*0} 1404.955u {vddl*1} 2399.450u {vddl*1} 2399.455u {vddl*0}
+ 2412.950u {vddl*0} 2412.955u {vddl*1} 3407.450u {vddl*1} 3407.455u {vddl*0}
+ 3420.950u {vddl*0} 3420.955u {vddl*1}
rreplay_sel_n13 replay_sel_n13 ls_sel_n13 1k
vreplay_sel_n14 replay_sel_n14 0 pwl 0 {vddl*1} 446.450u {vddl*1} 446.455u {vddl*0}
+ 459.950u {vddl*0} 459.955u {vddl*1} 1454.450u {vddl*1} 1454.455u {vddl*0}
+ 1467.950u {vddl*0} 1467.955u {vddl*1} 2462.450u {vddl*1} 2462.455u {vddl*0}
+ 2475.950u {vddl*0} 2475.955u {vddl*1} 3470.450u {vddl*1} 3470.455u {vddl*0}
+ 3483.950u {vddl*0} 3483.955u {vddl*1}
rreplay_sel_n14 replay_sel_n14 ls_sel_n14 1k
vreplay_sel_n15 replay_sel_n15 0 pwl 0 {vddl*1} 509.450u {vddl*1} 509.455u {vddl*0}
+ 522.950u {vddl*0} 522.955u {vddl*1} 1517.450u {vddl*1} 1517.455u {vddl*0}
+ 1530.950u {vddl*0} 1530.955u {vddl*1} 2525.450u {vddl*1} 2525.455u {vddl*0}
+ 2538.950u {vddl*0} 2538.955u {vddl*1} 3533.450u {vddl*1} 3533.455u {vddl*0}
+ 3546.950u {vddl*0} 3546.955u {vddl*1}
rreplay_sel_n15 replay_sel_n15 ls_sel_n15 1k
vreplay_cal_en0 replay_cal_en0 0 pwl 0 {vddl*0}
rreplay_cal_en0 replay_cal_en0 ls_cal_en0 1k
vreplay_cal_en1 replay_cal_en1 0 pwl 0 {vddl*0}
rreplay_cal_en1 replay_cal_en1 ls_cal_en1 1k
vreplay_cal_en2 replay_cal_en2 0 pwl 0 {vddl*0}
rreplay_cal_en2 replay_cal_en2 ls_cal_en2 1k
vreplay_cal_en3 replay_cal_en3 0 pwl 0 {vddl*0}
rreplay_cal_en3 replay_cal_en3 ls_cal_en3 1k
vreplay_cal_en4 replay_cal_en4 0 pwl 0 {vddl*0}
rreplay_cal_en4 replay_cal_en4 ls_cal_en4 1k
vreplay_cal_en5 replay_cal_en5 0 pwl 0 {vddl*0}
rreplay_cal_en5 replay_cal_en5 ls_cal_en5 1k
vreplay_cal_en6 replay_cal_en6 0 pwl 0 {vddl*0}
rreplay_cal_en6 replay_cal_en6 ls_cal_en6 1k
vreplay_cal_en7 replay_cal_en7 0 pwl 0 {vddl*0}
rreplay_cal_en7 replay_cal_en7 ls_cal_en7 1k
vreplay_cal_en8 replay_cal_en8 0 pwl 0 {vddl*0}
rreplay_cal_en8 replay_cal_en8 ls_cal_en8 1k
vreplay_cal_en9 replay_cal_en9 0 pwl 0 {vddl*0}
rreplay_cal_en9 replay_cal_en9 ls_cal_en9 1k
vreplay_cal_en10 replay_cal_en10 0 pwl 0 {vddl*0}
rreplay_cal_en10 replay_cal_en10 ls_cal_en10 1k
vreplay_cal_en11 replay_cal_en11 0 pwl 0 {vddl*0}
rreplay_cal_en11 replay_cal_en11 ls_cal_en11 1k
vreplay_cal_en12 replay_cal_en12 0 pwl 0 {vddl*0}
rreplay_cal_en12 replay_cal_en12 ls_cal_en12 1k
vreplay_cal_en13 replay_cal_en13 0 pwl 0 {vddl*0}
rreplay_cal_en13 replay_cal_en13 ls_cal_en13 1k
vreplay_cal_en14 replay_cal_en14 0 pwl 0 {vddl*0}
rreplay_cal_en14 replay_cal_en14 ls_cal_en14 1k
vreplay_cal_en15 replay_cal_en15 0 pwl 0 {vddl*0}
rreplay_cal_en15 replay_cal_en15 ls_cal_en15 1k
vreplay_park_n replay_park_n 0 pwl 0 {vddl*0} 5.450u {vddl*0} 5.455u {vddl*1}
+ 18.950u {vddl*1} 18.955u {vddl*0} 68.450u {vddl*0} 68.455u {vddl*1}
+ 81.950u {vddl*1} 81.955u {vddl*0} 131.450u {vddl*0} 131.455u {vddl*1}
+ 144.950u {vddl*1} 144.955u {vddl*0} 194.450u {vddl*0} 194.455u {vddl*1}
+ 207.950u {vddl*1} 207.955u {vddl*0} 257.450u {vddl*0} 257.455u {vddl*1}
+ 270.950u {vddl*1} 270.955u {vddl*0} 320.450u {vddl*0} 320.455u {vddl*1}
+ 333.950u {vddl*1} 333.955u {vddl*0} 383.450u {vddl*0} 383.455u {vddl*1}
+ 396.950u {vddl*1} 396.955u {vddl*0} 446.450u {vddl*0} 446.455u {vddl*1}
+ 459.950u {vddl*1} 459.955u {vddl*0} 509.450u {vddl*0} 509.455u {vddl*1}
+ 522.950u {vddl*1} 522.955u {vddl*0} 572.450u {vddl*0} 572.455u {vddl*1}
+ 585.950u {vddl*1} 585.955u {vddl*0} 635.450u {vddl*0} 635.455u {vddl*1}
+ 648.950u {vddl*1} 648.955u {vddl*0} 698.450u {vddl*0} 698.455u {vddl*1}
+ 711.950u {vddl*1} 711.955u {vddl*0} 761.450u {vddl*0} 761.455u {vddl*1}
+ 774.950u {vddl*1} 774.955u {vddl*0} 824.450u {vddl*0} 824.455u {vddl*1}
+ 837.950u {vddl*1} 837.955u {vddl*0} 887.450u {vddl*0} 887.455u {vddl*1}
+ 900.950u {vddl*1} 900.955u {vddl*0} 950.450u {vddl*0} 950.455u {vddl*1}
+ 963.950u {vddl*1} 963.955u {vddl*0} 1013.450u {vddl*0} 1013.455u {vddl*1}
+ 1026.950u {vddl*1} 1026.955u {vddl*0} 1076.450u {vddl*0} 1076.455u {vddl*1}
+ 1089.950u {vddl*1} 1089.955u {vddl*0} 1139.450u {vddl*0} 1139.455u {vddl*1}
+ 1152.950u {vddl*1} 1152.955u {vddl*0} 1202.450u {vddl*0} 1202.455u {vddl*1}
+ 1215.950u {vddl*1} 1215.955u {vddl*0} 1265.450u {vddl*0} 1265.455u {vddl*1}
+ 1278.950u {vddl*1} 1278.955u {vddl*0} 1328.450u {vddl*0} 1328.455u {vddl*1}
+ 1341.950u {vddl*1} 1341.955u {vddl*0} 1391.450u {vddl*0} 1391.455u {vddl*1}
+ 1404.950u {vddl*1} 1404.955u {vddl*0} 1454.450u {vddl*0} 1454.455u {vddl*1}
+ 1467.950u {vddl*1} 1467.955u {vddl*0} 1517.450u {vddl*0} 1517.455u {vddl*1}
+ 1530.950u {vddl*1} 1530.955u {vddl*0} 1580.450u {vddl*0} 1580.455u {vddl*1}
+ 1593.950u {vddl*1} 1593.955u {vddl*0} 1643.450u {vddl*0} 1643.455u {vddl*1}
+ 1656.950u {vddl*1} 1656.955u {vddl*0} 1706.450u {vddl*0} 1706.455u {vddl*1}
+ 1719.950u {vddl*1} 1719.955u {vddl*0} 1769.450u {vddl*0} 1769.455u {vddl*1}
+ 1782.950u {vddl*1} 1782.955u {vddl*0} 1832.450u {vddl*0} 1832.455u {vddl*1}
+ 1845.950u {vddl*1} 1845.955u {vddl*0} 1895.450u {vddl*0} 1895.455u {vddl*1}
+ 1908.950u {vddl*1} 1908.955u {vddl*0} 1958.450u {vddl*0} 1958.455u {vddl*1}
+ 1971.950u {vddl*1} 1971.955u {vddl*0} 2021.450u {vddl*0} 2021.455u {vddl*1}
+ 2034.950u {vddl*1} 2034.955u {vddl*0} 2084.450u {vddl*0} 2084.455u {vddl*1}
+ 2097.950u {vddl*1} 2097.955u {vddl*0} 2147.450u {vddl*0} 2147.455u {vddl*1}
+ 2160.950u {vddl*1} 2160.955u {vddl*0} 2210.450u {vddl*0} 2210.455u {vddl*1}
+ 2223.950u {vddl*1} 2223.955u {vddl*0} 2273.450u {vddl*0} 2273.455u {vddl*1}
+ 2286.950u {vddl*1} 2286.955u {vddl*0} 2336.450u {vddl*0} 2336.455u {vddl*1}
+ 2349.950u {vddl*1} 2349.955u {vddl*0} 2399.450u {vddl*0} 2399.455u {vddl*1}
+ 2412.950u {vddl*1} 2412.955u {vddl*0} 2462.450u {vddl*0} 2462.455u {vddl*1}
+ 2475.950u {vddl*1} 2475.955u {vddl*0} 2525.450u {vddl*0} 2525.455u {vddl*1}
+ 2538.950u {vddl*1} 2538.955u {vddl*0} 2588.450u {vddl*0} 2588.455u {vddl*1}
+ 2601.950u {vddl*1} 2601.955u {vddl*0} 2651.450u {vddl*0} 2651.455u {vddl*1}
+ 2664.950u {vddl*1} 2664.955u {vddl*0} 2714.450u {vddl*0} 2714.455u {vddl*1}
+ 2727.950u {vddl*1} 2727.955u {vddl*0} 2777.450u {vddl*0} 2777.455u {vddl*1}
+ 2790.950u {vddl*1} 2790.955u {vddl*0} 2840.450u {vddl*0} 2840.455u {vddl*1}
+ 2853.950u {vddl*1} 2853.955u {vddl*0} 2903.450u {vddl*0} 2903.455u {vddl*1}
+ 2916.950u {vddl*1} 2916.955u {vddl*0} 2966.450u {vddl*0} 2966.455u {vddl*1}
+ 2979.950u {vddl*1} 2979.955u {vddl*0} 3029.450u {vddl*0} 3029.455u {vddl*1}
+ 3042.950u {vddl*1} 3042.955u {vddl*0} 3092.450u {vddl*0} 3092.455u {vddl*1}
+ 3105.950u {vddl*1} 3105.955u {vddl*0} 3155.450u {vddl*0} 3155.455u {vddl*1}
+ 3168.950u {vddl*1} 3168.955u {vddl*0} 3218.450u {vddl*0} 3218.455u {vddl*1}
+ 3231.950u {vddl*1} 3231.955u {vddl*0} 3281.450u {vddl*0} 3281.455u {vddl*1}
+ 3294.950u {vddl*1} 3294.955u {vddl*0} 3344.450u {vddl*0} 3344.455u {vddl*1}
+ 3357.950u {vddl*1} 3357.955u {vddl*0} 3407.450u {vddl*0} 3407.455u {vddl*1}
+ 3420.950u {vddl*1} 3420.955u {vddl*0} 3470.450u {vddl*0} 3470.455u {vddl*1}
+ 3483.950u {vddl*1} 3483.955u {vddl*0} 3533.450u {vddl*0} 3533.455u {vddl*1}
+ 3546.950u {vddl*1} 3546.955u {vddl*0} 3596.450u {vddl*0} 3596.455u {vddl*1}
+ 3609.950u {vddl*1} 3609.955u {vddl*0} 3659.450u {vddl*0} 3659.455u {vddl*1}
+ 3672.950u {vddl*1} 3672.955u {vddl*0} 3722.450u {vddl*0} 3722.455u {vddl*1}
+ 3735.950u {vddl*1} 3735.955u {vddl*0} 3785.450u {vddl*0} 3785.455u {vddl*1}
+ 3798.950u {vddl*1} 3798.955u {vddl*0} 3848.450u {vddl*0} 3848.455u {vddl*1}
+ 3861.950u {vddl*1} 3861.955u {vddl*0} 3911.450u {vddl*0} 3911.455u {vddl*1}
+ 3924.950u {vddl*1} 3924.955u {vddl*0} 3974.450u {vddl*0} 3974.455u {vddl*1}
+ 3987.950u {vddl*1} 3987.955u {vddl*0} 4037.450u {vddl*0} 4037.455u {vddl*1}
+ 4050.950u {vddl*1} 4050.955u {vddl*0} 4100.450u {vddl*0} 4100.455u {vddl*1}
+ 4113.950u {vddl*1} 4113.955u {vddl*0}
rreplay_park_n replay_park_n ls_park_n 1k
vreplay_shs replay_shs 0 pwl 0 {vddl*0} 5.450u {vddl*0} 5.455u {vddl*1}
+ 10.450u {vddl*1} 10.455u {vddl*0} 68.450u {vddl*0} 68.455u {vddl*1}
+ 73.450u {vddl*1} 73.455u {vddl*0} 131.450u {vddl*0} 131.455u {vddl*1}
+ 136.450u {vddl*1} 136.455u {vddl*0} 194.450u {vddl*0} 194.455u {vddl*1}
+ 199.450u {vddl*1} 199.455u {vddl*0} 257.450u {vddl*0} 257.455u {vddl*1}
+ 262.450u {vddl*1} 262.455u {vddl*0} 320.450u {vddl*0} 320.455u {vddl*1}
+ 325.450u {vddl*1} 325.455u {vddl*0} 383.450u {vddl*0} 383.455u {vddl*1}
+ 388.450u {vddl*1} 388.455u {vddl*0} 446.450u {vddl*0} 446.455u {vddl*1}
+ 451.450u {vddl*1} 451.455u {vddl*0} 509.450u {vddl*0} 509.455u {vddl*1}
+ 514.450u {vddl*1} 514.455u {vddl*0} 572.450u {vddl*0} 572.455u {vddl*1}
+ 577.450u {vddl*1} 577.455u {vddl*0} 635.450u {vddl*0} 635.455u {vddl*1}
+ 640.450u {vddl*1} 640.455u {vddl*0} 698.450u {vddl*0} 698.455u {vddl*1}
+ 703.450u {vddl*1} 703.455u {vddl*0} 761.450u {vddl*0} 761.455u {vddl*1}
+ 766.450u {vddl*1} 766.455u {vddl*0} 824.450u {vddl*0} 824.455u {vddl*1}
+ 829.450u {vddl*1} 829.455u {vddl*0} 887.450u {vddl*0} 887.455u {vddl*1}
+ 892.450u {vddl*1} 892.455u {vddl*0} 950.450u {vddl*0} 950.455u {vddl*1}
+ 955.450u {vddl*1} 955.455u {vddl*0} 1013.450u {vddl*0} 1013.455u {vddl*1}
+ 1018.450u {vddl*1} 1018.455u {vddl*0} 1076.450u {vddl*0} 1076.455u {vddl*1}
+ 1081.450u {vddl*1} 1081.455u {vddl*0} 1139.450u {vddl*0} 1139.455u {vddl*1}
+ 1144.450u {vddl*1} 1144.455u {vddl*0} 1202.450u {vddl*0} 1202.455u {vddl*1}
+ 1207.450u {vddl*1} 1207.455u {vddl*0} 1265.450u {vddl*0} 1265.455u {vddl*1}
+ 1270.450u {vddl*1} 1270.455u {vddl*0} 1328.450u {vddl*0} 1328.455u {vddl*1}
+ 1333.450u {vddl*1} 1333.455u {vddl*0} 1391.450u {vddl*0} 1391.455u {vddl*1}
+ 1396.450u {vddl*1} 1396.455u {vddl*0} 1454.450u {vddl*0} 1454.455u {vddl*1}
+ 1459.450u {vddl*1} 1459.455u {vddl*0} 1517.450u {vddl*0} 1517.455u {vddl*1}
+ 1522.450u {vddl*1} 1522.455u {vddl*0} 1580.450u {vddl*0} 1580.455u {vddl*1}
+ 1585.450u {vddl*1} 1585.455u {vddl*0} 1643.450u {vddl*0} 1643.455u {vddl*1}
+ 1648.450u {vddl*1} 1648.455u {vddl*0} 1706.450u {vddl*0} 1706.455u {vddl*1}
+ 1711.450u {vddl*1} 1711.455u {vddl*0} 1769.450u {vddl*0} 1769.455u {vddl*1}
+ 1774.450u {vddl*1} 1774.455u {vddl*0} 1832.450u {vddl*0} 1832.455u {vddl*1}
+ 1837.450u {vddl*1} 1837.455u {vddl*0} 1895.450u {vddl*0} 1895.455u {vddl*1}
+ 1900.450u {vddl*1} 1900.455u {vddl*0} 1958.450u {vddl*0} 1958.455u {vddl*1}
+ 1963.450u {vddl*1} 1963.455u {vddl*0} 2021.450u {vddl*0} 2021.455u {vddl*1}
+ 2026.450u {vddl*1} 2026.455u {vddl*0} 2084.450u {vddl*0} 2084.455u {vddl*1}
+ 2089.450u {vddl*1} 2089.455u {vddl*0} 2147.450u {vddl*0} 2147.455u {vddl*1}
+ 2152.450u {vddl*1} 2152.455u {vddl*0} 2210.450u {vddl*0} 2210.455u {vddl*1}
+ 2215.450u {vddl*1} 2215.455u {vddl*0} 2273.450u {vddl*0} 2273.455u {vddl*1}
+ 2278.450u {vddl*1} 2278.455u {vddl*0} 2336.450u {vddl*0} 2336.455u {vddl*1}
+ 2341.450u {vddl*1} 2341.455u {vddl*0} 2399.450u {vddl*0} 2399.455u {vddl*1}
+ 2404.450u {vddl*1} 2404.455u {vddl*0} 2462.450u {vddl*0} 2462.455u {vddl*1}
+ 2467.450u {vddl*1} 2467.455u {vddl*0} 2525.450u {vddl*0} 2525.455u {vddl*1}
+ 2530.450u {vddl*1} 2530.455u {vddl*0} 2588.450u {vddl*0} 2588.455u {vddl*1}
+ 2593.450u {vddl*1} 2593.455u {vddl*0} 2651.450u {vddl*0} 2651.455u {vddl*1}
+ 2656.450u {vddl*1} 2656.455u {vddl*0} 2714.450u {vddl*0} 2714.455u {vddl*1}
+ 2719.450u {vddl*1} 2719.455u {vddl*0} 2777.450u {vddl*0} 2777.455u {vddl*1}
+ 2782.450u {vddl*1} 2782.455u {vddl*0} 2840.450u {vddl*0} 2840.455u {vddl*1}
+ 2845.450u {vddl*1} 2845.455u {vddl*0} 2903.450u {vddl*0} 2903.455u {vddl*1}
+ 2908.450u {vddl*1} 2908.455u {vddl*0} 2966.450u {vddl*0} 2966.455u {vddl*1}
+ 2971.450u {vddl*1} 2971.455u {vddl*0} 3029.450u {vddl*0} 3029.455u {vddl*1}
+ 3034.450u {vddl*1} 3034.455u {vddl*0} 3092.450u {vddl*0} 3092.455u {vddl*1}
+ 3097.450u {vddl*1} 3097.455u {vddl*0} 3155.450u {vddl*0} 3155.455u {vddl*1}
+ 3160.450u {vddl*1} 3160.455u {vddl*0} 3218.450u {vddl*0} 3218.455u {vddl*1}
+ 3223.450u {vddl*1} 3223.455u {vddl*0} 3281.450u {vddl*0} 3281.455u {vddl*1}
+ 3286.450u {vddl*1} 3286.455u {vddl*0} 3344.450u {vddl*0} 3344.455u {vddl*1}
+ 3349.450u {vddl*1} 3349.455u {vddl*0} 3407.450u {vddl*0} 3407.455u {vddl*1}
+ 3412.450u {vddl*1} 3412.455u {vddl*0} 3470.450u {vddl*0} 3470.455u {vddl*1}
+ 3475.450u {vddl*1} 3475.455u {vddl*0} 3533.450u {vddl*0} 3533.455u {vddl*1}
+ 3538.450u {vddl*1} 3538.455u {vddl*0} 3596.450u {vddl*0} 3596.455u {vddl*1}
+ 3601.450u {vddl*1} 3601.455u {vddl*0} 3659.450u {vddl*0} 3659.455u {vddl*1}
+ 3664.450u {vddl*1} 3664.455u {vddl*0} 3722.450u {vddl*0} 3722.455u {vddl*1}
+ 3727.450u {vddl*1} 3727.455u {vddl*0} 3785.450u {vddl*0} 3785.455u {vddl*1}
+ 3790.450u {vddl*1} 3790.455u {vddl*0} 3848.450u {vddl*0} 3848.455u {vddl*1}
+ 3853.450u {vddl*1} 3853.455u {vddl*0} 3911.450u {vddl*0} 3911.455u {vddl*1}
+ 3916.450u {vddl*1} 3916.455u {vddl*0} 3974.450u {vddl*0} 3974.455u {vddl*1}
+ 3979.450u {vddl*1} 3979.455u {vddl*0} 4037.450u {vddl*0} 4037.455u {vddl*1}
+ 4042.450u {vddl*1} 4042.455u {vddl*0} 4100.450u {vddl*0} 4100.455u {vddl*1}
+ 4105.450u {vddl*1} 4105.455u {vddl*0}
rreplay_shs replay_shs ls_shs 1k
vreplay_shr replay_shr 0 pwl 0 {vddl*0} 10.950u {vddl*0} 10.955u {vddl*1}
+ 15.950u {vddl*1} 15.955u {vddl*0} 73.950u {vddl*0} 73.955u {vddl*1}
+ 78.950u {vddl*1} 78.955u {vddl*0} 136.950u {vddl*0} 136.955u {vddl*1}
+ 141.950u {vddl*1} 141.955u {vddl*0} 199.950u {vddl*0} 199.955u {vddl*1}
+ 204.950u {vddl*1} 204.955u {vddl*0} 262.950u {vddl*0} 262.955u {vddl*1}
+ 267.950u {vddl*1} 267.955u {vddl*0} 325.950u {vddl*0} 325.955u {vddl*1}
+ 330.950u {vddl*1} 330.955u {vddl*0} 388.950u {vddl*0} 388.955u {vddl*1}
+ 393.950u {vddl*1} 393.955u {vddl*0} 451.950u {vddl*0} 451.955u {vddl*1}
+ 456.950u {vddl*1} 456.955u {vddl*0} 514.950u {vddl*0} 514.955u {vddl*1}
+ 519.950u {vddl*1} 519.955u {vddl*0} 577.950u {vddl*0} 577.955u {vddl*1}
+ 582.950u {vddl*1} 582.955u {vddl*0} 640.950u {vddl*0} 640.955u {vddl*1}
+ 645.950u {vddl*1} 645.955u {vddl*0} 703.950u {vddl*0} 703.955u {vddl*1}
+ 708.950u {vddl*1} 708.955u {vddl*0} 766.950u {vddl*0} 766.955u {vddl*1}
+ 771.950u {vddl*1} 771.955u {vddl*0} 829.950u {vddl*0} 829.955u {vddl*1}
+ 834.950u {vddl*1} 834.955u {vddl*0} 892.950u {vddl*0} 892.955u {vddl*1}
+ 897.950u {vddl*1} 897.955u {vddl*0} 955.950u {vddl*0} 955.955u {vddl*1}
+ 960.950u {vddl*1} 960.955u {vddl*0} 1018.950u {vddl*0} 1018.955u {vddl*1}
+ 1023.950u {vddl*1} 1023.955u {vddl*0} 1081.950u {vddl*0} 1081.955u {vddl*1}
+ 1086.950u {vddl*1} 1086.955u {vddl*0} 1144.950u {vddl*0} 1144.955u {vddl*1}
+ 1149.950u {vddl*1} 1149.955u {vddl*0} 1207.950u {vddl*0} 1207.955u {vddl*1}
+ 1212.950u {vddl*1} 1212.955u {vddl*0} 1270.950u {vddl*0} 1270.955u {vddl*1}
+ 1275.950u {vddl*1} 1275.955u {vddl*0} 1333.950u {vddl*0} 1333.955u {vddl*1}
+ 1338.950u {vddl*1} 1338.955u {vddl*0} 1396.950u {vddl*0} 1396.955u {vddl*1}
+ 1401.950u {vddl*1} 1401.955u {vddl*0} 1459.950u {vddl*0} 1459.955u {vddl*1}
+ 1464.950u {vddl*1} 1464.955u {vddl*0} 1522.950u {vddl*0} 1522.955u {vddl*1}
+ 1527.950u {vddl*1} 1527.955u {vddl*0} 1585.950u {vddl*0} 1585.955u {vddl*1}
+ 1590.950u {vddl*1} 1590.955u {vddl*0} 1648.950u {vddl*0} 1648.955u {vddl*1}
+ 1653.950u {vddl*1} 1653.955u {vddl*0} 1711.950u {vddl*0} 1711.955u {vddl*1}
+ 1716.950u {vddl*1} 1716.955u {vddl*0} 1774.950u {vddl*0} 1774.955u {vddl*1}
+ 1779.950u {vddl*1} 1779.955u {vddl*0} 1837.950u {vddl*0} 1837.955u {vddl*1}
+ 1842.950u {vddl*1} 1842.955u {vddl*0} 1900.950u {vddl*0} 1900.955u {vddl*1}
+ 1905.950u {vddl*1} 1905.955u {vddl*0} 1963.950u {vddl*0} 1963.955u {vddl*1}
+ 1968.950u {vddl*1} 1968.955u {vddl*0} 2026.950u {vddl*0} 2026.955u {vddl*1}
+ 2031.950u {vddl*1} 2031.955u {vddl*0} 2089.950u {vddl*0} 2089.955u {vddl*1}
+ 2094.950u {vddl*1} 2094.955u {vddl*0} 2152.950u {vddl*0} 2152.955u {vddl*1}
+ 2157.950u {vddl*1} 2157.955u {vddl*0} 2215.950u {vddl*0} 2215.955u {vddl*1}
+ 2220.950u {vddl*1} 2220.955u {vddl*0} 2278.950u {vddl*0} 2278.955u {vddl*1}
+ 2283.950u {vddl*1} 2283.955u {vddl*0} 2341.950u {vddl*0} 2341.955u {vddl*1}
+ 2346.950u {vddl*1} 2346.955u {vddl*0} 2404.950u {vddl*0} 2404.955u {vddl*1}
+ 2409.950u {vddl*1} 2409.955u {vddl*0} 2467.950u {vddl*0} 2467.955u {vddl*1}
+ 2472.950u {vddl*1} 2472.955u {vddl*0} 2530.950u {vddl*0} 2530.955u {vddl*1}
+ 2535.950u {vddl*1} 2535.955u {vddl*0} 2593.950u {vddl*0} 2593.955u {vddl*1}
+ 2598.950u {vddl*1} 2598.955u {vddl*0} 2656.950u {vddl*0} 2656.955u {vddl*1}
+ 2661.950u {vddl*1} 2661.955u {vddl*0} 2719.950u {vddl*0} 2719.955u {vddl*1}
+ 2724.950u {vddl*1} 2724.955u {vddl*0} 2782.950u {vddl*0} 2782.955u {vddl*1}
+ 2787.950u {vddl*1} 2787.955u {vddl*0} 2845.950u {vddl*0} 2845.955u {vddl*1}
+ 2850.950u {vddl*1} 2850.955u {vddl*0} 2908.950u {vddl*0} 2908.955u {vddl*1}
+ 2913.950u {vddl*1} 2913.955u {vddl*0} 2971.950u {vddl*0} 2971.955u {vddl*1}
+ 2976.950u {vddl*1} 2976.955u {vddl*0} 3034.950u {vddl*0} 3034.955u {vddl*1}
+ 3039.950u {vddl*1} 3039.955u {vddl*0} 3097.950u {vddl*0} 3097.955u {vddl*1}
+ 3102.950u {vddl*1} 3102.955u {vddl*0} 3160.950u {vddl*0} 3160.955u {vddl*1}
+ 3165.950u {vddl*1} 3165.955u {vddl*0} 3223.950u {vddl*0} 3223.955u {vddl*1}
+ 3228.950u {vddl*1} 3228.955u {vddl*0} 3286.950u {vddl*0} 3286.955u {vddl*1}
+ 3291.950u {vddl*1} 3291.955u {vddl*0} 3349.950u {vddl*0} 3349.955u {vddl*1}
+ 3354.950u {vddl*1} 3354.955u {vddl*0} 3412.950u {vddl*0} 3412.955u {vddl*1}
+ 3417.950u {vddl*1} 3417.955u {vddl*0} 3475.950u {vddl*0} 3475.955u {vddl*1}
+ 3480.950u {vddl*1} 3480.955u {vddl*0} 3538.950u {vddl*0} 3538.955u {vddl*1}
+ 3543.950u {vddl*1} 3543.955u {vddl*0} 3601.950u {vddl*0} 3601.955u {vddl*1}
+ 3606.950u {vddl*1} 3606.955u {vddl*0} 3664.950u {vddl*0} 3664.955u {vddl*1}
+ 3669.950u {vddl*1} 3669.955u {vddl*0} 3727.950u {vddl*0} 3727.955u {vddl*1}
+ 3732.950u {vddl*1} 3732.955u {vddl*0} 3790.950u {vddl*0} 3790.955u {vddl*1}
+ 3795.950u {vddl*1} 3795.955u {vddl*0} 3853.950u {vddl*0} 3853.955u {vddl*1}
+ 3858.950u {vddl*1} 3858.955u {vddl*0} 3916.950u {vddl*0} 3916.955u {vddl*1}
+ 3921.950u {vddl*1} 3921.955u {vddl*0} 3979.950u {vddl*0} 3979.955u {vddl*1}
+ 3984.950u {vddl*1} 3984.955u {vddl*0} 4042.950u {vddl*0} 4042.955u {vddl*1}
+ 4047.950u {vddl*1} 4047.955u {vddl*0} 4105.950u {vddl*0} 4105.955u {vddl*1}
+ 4110.950u {vddl*1} 4110.955u {vddl*0}
rreplay_shr replay_shr ls_shr 1k
vreplay_cal_pre replay_cal_pre 0 pwl 0 {vddl*1}
rreplay_cal_pre replay_cal_pre ls_cal_pre 1k
vreplay_cal_lo replay_cal_lo 0 pwl 0 {vddl*1}
rreplay_cal_lo replay_cal_lo ls_cal_lo 1k
vreplay_cal_hi replay_cal_hi 0 pwl 0 {vddl*0}
rreplay_cal_hi replay_cal_hi ls_cal_hi 1k

* light: the test rows steady, the background rows dark twice, then bright
ipd0 pd0 0 pwl 0 0 2602.450u 0 2602.455u 1e-06
ipd1 pd1 0 pwl 0 0 2665.450u 0 2665.455u 1e-06
ipd2 pd2 0 pwl 0 0 2728.450u 0 2728.455u 1e-06
ipd3 pd3 0 pwl 0 0 2791.450u 0 2791.455u 1e-06
ipd4 pd4 0 pwl 0 0 2854.450u 0 2854.455u 1e-06
ipd5 pd5 0 pwl 0 0 2917.450u 0 2917.455u 1e-06
ipd6 pd6 0 pwl 0 0 2980.450u 0 2980.455u 1e-06
ipd7 pd7 0 {light_second}
ipd8 pd8 0 {light_first}
ipd9 pd9 0 pwl 0 0 2161.450u 0 2161.455u 1e-06
ipd10 pd10 0 pwl 0 0 2224.450u 0 2224.455u 1e-06
ipd11 pd11 0 pwl 0 0 2287.450u 0 2287.455u 1e-06
ipd12 pd12 0 pwl 0 0 2350.450u 0 2350.455u 1e-06
ipd13 pd13 0 pwl 0 0 2413.450u 0 2413.455u 1e-06
ipd14 pd14 0 pwl 0 0 2476.450u 0 2476.455u 1e-06
ipd15 pd15 0 pwl 0 0 2539.450u 0 2539.455u 1e-06

* where each integration's out is taken: mark_first and mark_second rise there
vmark_second mark_second 0 pwl 0 0 2083.000u 0 2083.005u 1 2083.010u 1 2083.015u 0
+ 3091.000u 0 3091.005u 1 3091.010u 1 3091.015u 0 4099.000u 0 4099.005u 1 4099.010u 1 4099.015u 0
vmark_first mark_first 0 pwl 0 0 2146.000u 0 2146.005u 1 2146.010u 1 2146.015u 0
+ 3154.000u 0 3154.005u 1 3154.010u 1 3154.015u 0 4162.000u 0 4162.005u 1 4162.010u 1 4162.015u 0
