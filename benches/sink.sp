caplux sink: the column sink's current against the column level

vsupply vdd 0 {vdd}
vcol col 0 1.5
xsink vdd col bias_sink 0 column_sink

* bias cell beside the block, its reference currents from vdd
isink vdd bias_sink 1u
isample bias_sample 0 1u
ibuffer vdd bias_buffer 2u
iref vdd bias_cal 3.16n
xbias vdd 0 bias_sink bias_sample bias_buffer bias_cal bias

.control
dc vcol 0 1.5 0.005
let current = -i(vcol)
let nominal = current[length(current) - 1]
let low_by = 1 - current / nominal
* the lowest column level at which the sink is within 1% of its current at 1.5 V
meas dc compliance_v when low_by=0.01 fall=last
let nominal_ua = nominal * 1e6
echo "current_ua = $&nominal_ua"
.endc

.end
