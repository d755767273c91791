caplux ratio: the calibration source's high current over its low current, into a held cal line

vsupply vdd 0 {vdd}
xcal vdd 0 cal bias_cal cal_lo cal_hi cal_pre calibration_source

* bias cell beside the block, its reference currents from vdd
isink vdd bias_sink 1u
isample bias_sample 0 1u
ibuffer vdd bias_buffer 2u
iref vdd bias_cal 3.16n
xbias vdd 0 bias_sink bias_sample bias_buffer bias_cal bias

* cal held near the level where a pixel's MCAL takes the current; cal_pre low so MPRE is off
vcal cal 0 {vdd - 1}
vlow low 0 0
vhigh high 0 {vdd}
rpre low cal_pre 1k
vlo cal_lo 0 {vdd}
vhi cal_hi 0 0

.control
op
set low_run = $curplot
let supply = v(vdd)
alter vlo dc = 0
alter vhi dc = $&supply
op
let low_na = -{$low_run}.i(vcal) * 1e9
let high_na = -i(vcal) * 1e9
let ratio = high_na / low_na
echo "low_na = $&low_na"
echo "high_na = $&high_na"
echo "ratio = $&ratio"
.endc

.end
