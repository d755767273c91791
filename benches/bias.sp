caplux bias: one slice's low calibration current against the bias cell's 3.16 nA reference

vsupply vdd 0 {vdd}
xcal vdd 0 cal bias_cal cal_lo cal_hi cal_pre calibration_source

* bias cell beside the block, its reference currents from vdd
isink vdd bias_sink 1u
isample bias_sample 0 1u
ibuffer vdd bias_buffer 2u
iref vdd bias_cal 3.16n
xbias vdd 0 bias_sink bias_sample bias_buffer bias_cal bias

* ilo steered onto a cal line held near the level where a pixel's MCAL takes it; MPRE off
vcal cal 0 {vdd - 1}
vlow low 0 0
rpre low cal_pre 1k
vlo cal_lo 0 {vdd}
vhi cal_hi 0 0

.control
op
let cal_copy = -i(vcal) / 3.16e-9
echo "cal_copy = $&cal_copy"
.endc

.end
