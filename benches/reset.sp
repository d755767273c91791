caplux reset: a pixel's reset level with 1 uA of photocurrent against none, column sink as its load

vsupply vdd 0 {vdd}
xsink vdd col bias_sink 0 column_sink
xpixel vdd 0 vdd pd col cal rst_n sel cal_en pixel

* bias cell beside the block, its reference currents from vdd
isink vdd bias_sink 1u
isample bias_sample 0 1u
ibuffer vdd bias_buffer 2u
iref vdd bias_cal 3.16n
xbias vdd 0 bias_sink bias_sample bias_buffer bias_cal bias

* reset and select on, injection off, through the drivers' resistance
vlow low 0 0
vhigh high 0 {vdd}
rrst low rst_n 1k
rsel high sel 1k
rcal_en low cal_en 1k
vcal cal 0 {vdd / 2}
ipd pd 0 0

.control
op
set dark_run = $curplot
alter ipd dc = 1u
op
let sag_mv = ({$dark_run}.v(pd) - v(pd)) * 1e3
echo "reset_sag_mv = $&sag_mv"
.endc

.end
