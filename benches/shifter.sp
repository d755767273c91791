caplux shifter: a level shifter driving one pixel's reset gate from the logic level

.param vddl = {1.8 * vdd / 3.3}
vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}
vin source 0 pwl 0 0 100n 0 105n {vddl} 600n {vddl} 605n 0
rdrive source in 1k
xshift vdd vddl 0 in rst_n rst_n_b level_shifter

* load: the reset gate of a pixel, the pixel otherwise idle
xsink vdd col bias_sink 0 column_sink
xpixel vdd 0 vdd pd col cal rst_n vdd 0 pixel
vcal cal 0 {vdd / 2}

* bias cell beside the block, its reference currents from vdd
isink vdd bias_sink 1u
isample bias_sample 0 1u
ibuffer vdd bias_buffer 2u
iref vdd bias_cal 3.16n
xbias vdd 0 bias_sink bias_sample bias_buffer bias_cal bias

.control
save v(in) v(rst_n) v(rst_n_b) v(vdd) v(vddl)
tran 0.1n 1u 0 1n
let half_in = v(vddl)[0] / 2
let half_out = v(vdd)[0] / 2
meas tran rise_in when v(in)=$&half_in rise=1
meas tran rise_out when v(rst_n)=$&half_out rise=1
meas tran fall_in when v(in)=$&half_in fall=1
meas tran fall_out when v(rst_n)=$&half_out fall=1
meas tran high find v(rst_n) at=550n
meas tran low find v(rst_n) at=1u
let delay_rise = (rise_out - rise_in) * 1e9
let delay_fall = (fall_out - fall_in) * 1e9
let swing = (high - low) / v(vdd)[0] * 100
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
echo "swing_pct = $&swing"
.endc

.end
