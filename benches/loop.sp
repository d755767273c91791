caplux buffer loop gain by a Tian probe

* The feedback resistor sits inside the buffer cell, so the loop is broken on
* its two halves: the probe goes between the amplifier output and the node that
* carries the feedback resistor and the 2 pF load. The whole cell runs beside
* them at the same levels for the quiescent current and a check of its output.

* supplies, and the bias cell, whose buffer line serves both copies below as it would two slices
vsupply vdd 0 {vdd}
vref vref 0 {vdd/2}
isink vdd bias_sink 1u
isample bias_sample 0 1u
ibuffer vdd bias_buffer 2u
iref vdd bias_cal 3.16n
xbias vdd 0 bias_sink bias_sample bias_buffer bias_cal bias

* sampled levels through the pfet followers' output resistance
vsignal vs_source 0 {vdd - 0.95}
vreset vr_source 0 {vdd - 0.45}

* whole cell
vcell vdd vdd_cell 0
rsignal_cell vs_source vs_cell 10k
rreset_cell vr_source vr_cell 10k
xbuffer vdd_cell 0 vs_cell vr_cell vref bias_buffer out_cell buffer
cload_cell out_cell 0 2p

* buffer halves with the loop broken
rsignal vs_source vs 10k
rreset vr_source vr 10k
xamplifier vdd 0 inp inm bias_buffer amplifier_out buffer_amplifier
xnetwork 0 vs vr vref inp inm out buffer_network
cload out 0 2p

* Tian probe
vprobe out amplifier_out dc 0 ac 1
iprobe 0 amplifier_out dc 0 ac 0

.control
op
let quiescent_current_ua = i(vcell)*1e6
set quiescent_current_ua = "$&quiescent_current_ua"
let out_error = v(out_cell) - (v(vref) + v(vr_cell) - v(vs_cell))
if abs(out_error) > 0.02
  echo "error: buffer output is $&out_error V off vref + vr - vs"
  quit 1
end

* voltage injection
ac dec 40 1 1g
let va = v(amplifier_out)
let vf = v(out)
set voltage_run = $curplot

* current injection
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 1g
let iv = i(vprobe)

* loop gain from both runs
let tv = -{$voltage_run}.va/{$voltage_run}.vf
let ti = (iv + 1)/(-iv)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_phase = cph(loop)*180/pi

let dc_phase = loop_phase[0]
if abs(dc_phase) > 30
  echo "error: loop phase at 1 Hz is $&dc_phase degrees, not negative feedback"
  quit 1
end

* figures come from scripts/measure.py
let loop_real = real(loop)
let loop_imag = imag(loop)
set wr_singlescale
wrdata loop.dat loop_real loop_imag
echo "quiescent_current_ua = $quiescent_current_ua"
rusage time
.endc

.end
