caplux sink: the column sink's current against the column level

vsupply vdd 0 {vdd}
isink vdd ibias 1u
vcol col 0 1.5
xsink vdd col ibias 0 column_sink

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
