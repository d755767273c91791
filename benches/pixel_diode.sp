caplux pixel diode: capacitance at pd from a linear discharge, and the dark current at pd, one pixel

* The pixel waits unselected as in a column between its reads: select and injection off, the
* column at a reset level (the dummy row holds it there), the cal line held. Reset is released
* at 2 us through the driver's resistance.
vsupply vdd 0 {vdd}
xpixel vdd 0 vdd pd col cal rst_n sel cal_en pixel
vcol col 0 1.5
vcal cal 0 {vdd / 2}
vsel sel_drive 0 0
vcal_en cal_en_drive 0 0
vrst rst_drive 0 pwl 0 0 2u 0 2.005u {vdd}
rsel sel_drive sel 1k
rcal_en cal_en_drive cal_en 1k
rrst rst_drive rst_n 1k
ipd pd 0 0

.control
save v(pd) v(vdd)

* C from the time that 1 nA takes to discharge pd from 0.1 V to 0.6 V below vdd, where the pixel
* integrates; the log load carries well under 1% of the current there
alter ipd dc = 1e-9
tran 10n 60u 0 0.2u
let upper = v(vdd)[0] - 0.1
let lower = v(vdd)[0] - 0.6
meas tran t_upper when v(pd)=$&upper fall=1
meas tran t_lower when v(pd)=$&lower fall=1
let c_pd_ff = 1e-9 * (t_lower - t_upper) / 0.5 * 1e15
echo "c_pd_ff = $&c_pd_ff"
set light_run = $curplot

* dark current from the droop of a dark pd over 200 us after the release
alter ipd dc = 0
tran 100n 230u 0 1u
meas tran v_start find v(pd) at=20u
meas tran v_end find v(pd) at=220u
let dark_pa = {$light_run}.c_pd_ff * 1e-15 * (v_start - v_end) / 200e-6 * 1e12
let droop_mv = (v_start - v_end) * 1e3
echo "dark_pa = $&dark_pa"
echo "dark_droop_mv = $&droop_mv"
rusage time
.endc

.end
