caplux select: an unselected pixel's select against the lowest and the parked column, and the headroom at both

* Two pixels share the column with the sink and the sampling pair, as rows of the column do. The
* read pixel is either at 1 uA in its log range (the lowest column) or held in reset (the parked
* column). The other pixel is unselected and in reset, so its pd and the follower's source sit as
* high as they ever do, which gives its select the most drain voltage; its col terminal comes
* through a 0 V source that measures the current through its select. A third pixel, unselected
* and in reset, sees a column held at 0 V, where the sink takes an idle column that nothing parks.
vsupply vdd 0 {vdd}
xread vdd 0 vdd pd_read col cal rst_read sel_read cal_en pixel
xidle vdd 0 vdd pd_idle col_idle cal rst_idle sel_idle cal_en pixel
vprobe col_idle col 0
xfloor vdd 0 vdd pd_floor col_floor cal rst_idle sel_idle cal_en pixel
vfloor col_floor 0 0
xsink vdd col bias_sink 0 column_sink
xpair vdd 0 col high low high low bias_sample vs vr sampling_pair

* bias cell beside the blocks, its reference currents from vdd
isink vdd bias_sink 1u
isample bias_sample 0 1u
ibuffer vdd bias_buffer 2u
iref vdd bias_cal 3.16n
xbias vdd 0 bias_sink bias_sample bias_buffer bias_cal bias

* row lines through the drivers' resistance; both sampling switches closed, so vr follows col
vhigh high 0 {vdd}
vlow low 0 0
vrst_read rst_read_drive 0 {vdd}
rrst_read rst_read_drive rst_read 1k
rsel_read high sel_read 1k
rrst_idle low rst_idle 1k
rsel_idle low sel_idle 1k
rcal_en low cal_en 1k
vcal cal 0 {vdd / 2}
iread pd_read 0 1u
iidle pd_idle 0 0
ifloor pd_floor 0 0

.control
* read pixel at 1 uA, the lowest column
op
let column_v = v(col)
let leak_pa = abs(i(vprobe)) * 1e12
let floor_na = abs(i(vfloor)) * 1e9
echo "bright_column_v = $&column_v"
echo "leak_low_pa = $&leak_pa"
echo "leak_unparked_na = $&floor_na"

* read pixel in reset, the parked column
alter vrst_read dc = 0
alter iread dc = 0
op
let column_v = v(col)
let leak_pa = abs(i(vprobe)) * 1e12
let headroom_v = v(vdd) - v(vr)
echo "reset_column_v = $&column_v"
echo "leak_park_pa = $&leak_pa"
echo "vr_headroom_v = $&headroom_v"
.endc

.end
