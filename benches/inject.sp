caplux inject: a 12-cycle linear injection into one pixel, cal held at its working level beforehand

.include $ROOT/benches/rig/column.inc

* logic levels through the driver's resistance, 5 ns edges. cal_lo and cal_pre are high from the
* start, so the cal line sits at its working level long before the slot. The slot follows the
* sequencer's linear mode from cycle 0 at 20 us: reset and cal_en0 on, cal_pre off at cycle 2,
* reset off at cycle 4 (22 us), injection until cycle 16 (28 us).
vidle_high idle_high 0 {vddl}
vidle_low idle_low 0 0
vrst0 rst_n0 0 pwl 0 {vddl} 20u {vddl} 20.005u 0 22u 0 22.005u {vddl}
vcal_en0 cal_en0 0 pwl 0 0 20u 0 20.005u {vddl} 28u {vddl} 28.005u 0
vcal_pre cal_pre 0 pwl 0 {vddl} 21u {vddl} 21.005u 0 28u 0 28.005u {vddl}
rrst0 rst_n0 ls_rst_n0 1k
rcal_en0 cal_en0 ls_cal_en0 1k
rcal_pre cal_pre ls_cal_pre 1k
rcal_lo idle_high ls_cal_lo 1k
rcal_hi idle_low ls_cal_hi 1k
rshs idle_low ls_shs 1k
rshr idle_low ls_shr 1k
rpark idle_low ls_park_n 1k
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
rsel0 idle_high ls_sel_n0 1k
rsel1 idle_high ls_sel_n1 1k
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

* no light
ipd0 pd0 0 0
ipd1 pd1 0 0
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
save v(pd0) v(xcolumn.cal)
tran 1n 30u 0 20n

* pd from 0.5 us after the release of reset, past its kick, at 2 us and 4 us of injection
meas tran m_start find v(pd0) at=22.5u
meas tran m_two find v(pd0) at=24.5u
meas tran m_four find v(pd0) at=26.5u
meas tran m_cal_before find v(xcolumn.cal) at=19.9u
meas tran m_cal_during find v(xcolumn.cal) at=26.5u
echo "record inject start=$&m_start two=$&m_two four=$&m_four cal_before=$&m_cal_before cal_during=$&m_cal_during"
rusage time
.endc

.end
