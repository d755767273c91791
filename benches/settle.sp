caplux settle: a dark row just out of reset, then a row at 1 uA, with the signal branch tracking the column

.include $ROOT/benches/rig/column.inc

* logic levels through the driver's resistance, 5 ns edges
vidle_high idle_high 0 {vddl}
vidle_low idle_low 0 0
vpark park_n 0 pwl 0 0 10u 0 10.005u {vddl}
vsel0 sel_n0 0 pwl 0 {vddl} 10u {vddl} 10.005u 0 20u 0 20.005u {vddl}
vsel1 sel_n1 0 pwl 0 {vddl} 20u {vddl} 20.005u 0
vshr shr 0 pwl 0 0 2u 0 2.005u {vddl} 8u {vddl} 8.005u 0
vrst0 rst_n0 0 pwl 0 {vddl} 3u {vddl} 3.005u 0 6u 0 6.005u {vddl}
vshs shs 0 pwl 0 0 10u 0 10.005u {vddl}
rpark park_n ls_park_n 1k
rsel0 sel_n0 ls_sel_n0 1k
rsel1 sel_n1 ls_sel_n1 1k
rshr shr ls_shr 1k
rshs shs ls_shs 1k
rrst0 rst_n0 ls_rst_n0 1k
rcal_lo idle_high ls_cal_lo 1k
rcal_pre idle_high ls_cal_pre 1k
rcal_hi idle_low ls_cal_hi 1k
rrst1 idle_high ls_rst_n1 1k
rrst2 idle_high ls_rst_n2 1k
rrst3 idle_high ls_rst_n3 1k
rrst4 idle_high ls_rst_n4 1k
rrst5 idle_high ls_rst_n5 1k
rrst6 idle_high ls_rst_n6 1k
rrst7 idle_high ls_rst_n7 1k
rrst8 idle_high ls_rst_n8 1k
rrst9 idle_high ls_rst_n9 1k
rrst10 idle_high ls_rst_n10 1k
rrst11 idle_high ls_rst_n11 1k
rrst12 idle_high ls_rst_n12 1k
rrst13 idle_high ls_rst_n13 1k
rrst14 idle_high ls_rst_n14 1k
rrst15 idle_high ls_rst_n15 1k
rsel2 idle_high ls_sel_n2 1k
rsel3 idle_high ls_sel_n3 1k
rsel4 idle_high ls_sel_n4 1k
rsel5 idle_high ls_sel_n5 1k
rsel6 idle_high ls_sel_n6 1k
rsel7 idle_high ls_sel_n7 1k
rsel8 idle_high ls_sel_n8 1k
rsel9 idle_high ls_sel_n9 1k
rsel10 idle_high ls_sel_n10 1k
rsel11 idle_high ls_sel_n11 1k
rsel12 idle_high ls_sel_n12 1k
rsel13 idle_high ls_sel_n13 1k
rsel14 idle_high ls_sel_n14 1k
rsel15 idle_high ls_sel_n15 1k
rcal_en0 idle_low ls_cal_en0 1k
rcal_en1 idle_low ls_cal_en1 1k
rcal_en2 idle_low ls_cal_en2 1k
rcal_en3 idle_low ls_cal_en3 1k
rcal_en4 idle_low ls_cal_en4 1k
rcal_en5 idle_low ls_cal_en5 1k
rcal_en6 idle_low ls_cal_en6 1k
rcal_en7 idle_low ls_cal_en7 1k
rcal_en8 idle_low ls_cal_en8 1k
rcal_en9 idle_low ls_cal_en9 1k
rcal_en10 idle_low ls_cal_en10 1k
rcal_en11 idle_low ls_cal_en11 1k
rcal_en12 idle_low ls_cal_en12 1k
rcal_en13 idle_low ls_cal_en13 1k
rcal_en14 idle_low ls_cal_en14 1k
rcal_en15 idle_low ls_cal_en15 1k

* row 1 at 1 uA, every other row dark
ipd0 pd0 0 0
ipd1 pd1 0 1u
ipd2 pd2 0 0
ipd3 pd3 0 0
ipd4 pd4 0 0
ipd5 pd5 0 0
ipd6 pd6 0 0
ipd7 pd7 0 0
ipd8 pd8 0 0
ipd9 pd9 0 0
ipd10 pd10 0 0
ipd11 pd11 0 0
ipd12 pd12 0 0
ipd13 pd13 0 0
ipd14 pd14 0 0
ipd15 pd15 0 0

.control
save v(out) v(sel_n1) v(idle_high)
tran 1n 40u 0 20n
let half = v(idle_high)[0] / 2
meas tran m_start when v(sel_n1)=$&half fall=1
meas tran m_final find v(out) at=40u
echo "record step start=$&m_start final=$&m_final"
set wr_singlescale
wrdata settle.dat v(out)
rusage time
.endc

.end
