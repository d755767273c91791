caplux noise: the column held in three static states for .noise

* ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of a
* read is estimated from three static states, with row 0 selected and lit:
*   signal  pixel in its log range, SHS closed, noise at the S hold node
*   reset   pixel in reset, SHR closed, noise at the R hold node
*   chain   both switches open, noise at out
* Each state prints every device's share, so that scripts/characterise.py can take the closed
* switch's own noise out and add kT/C by hand in its place.

* supplies and the bias cell as in the rig, with the logic lines at vdd level and no level shifters
vdd vdd 0 {vdd}
vref vref 0 {vdd / 2}
isink vdd bias_sink 1u
isample bias_sample 0 1u
ibuffer vdd bias_buffer 2u
iref vdd bias_cal 3.16n
.include $ROOT/cells/bias.spice
xbias vdd 0 bias_sink bias_sample bias_buffer bias_cal bias
cload out 0 2p
vhigh high 0 {vdd}
vlow low 0 0

* row 0 selected, every other row idle; cal_lo and cal_pre high, cal_hi low, dummy row parked
vsel sel0 0 {vdd}
vrst rst_n0 0 {vdd}
vshs shs 0 0
vshs_n shs_n 0 {vdd}
vshr shr 0 0
vshr_n shr_n 0 {vdd}

* photocurrent of row 0, set in the control block; the other rows dark
ipd0 pd0 0 dc 1n ac 1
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

.include $ROOT/cells/column.spice
xcolumn vdd 0 vdd vref bias_sink bias_sample bias_buffer bias_cal out pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
+ pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 rst_n0 high high high high high high high high high high
+ high high high high high sel0 low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low shs shs_n shr shr_n high
+ low high low column

.control
set sqrnoise
op
let supply = v(vdd)
set supply = "$&supply"

* Each state's integral from 1 kHz to 1 GHz goes to a file with every device's share; its density
* at 10 kHz and 1 MHz is the integral over a band of 2% around that frequency.
foreach level 1e-9 1e-8 1e-7
  alter ipd0 dc = $level

  * signal
  alter vrst dc = $supply
  alter vshs dc = $supply
  alter vshs_n dc = 0
  alter vshr dc = 0
  alter vshr_n dc = $supply
  op
  let pd = v(pd0)
  let col = v(xcolumn.col)
  let at_node = v(xcolumn.xsample_hold_s)
  echo "record signal iph=$level pd=$&pd col=$&col node=$&at_node"
  ac lin 1 10k 10k
  let hold_to_out = mag(v(out)) / mag(v(xcolumn.xsample_hold_s))
  echo "record signal_gain iph=$level f=1e4 hold_to_out=$&hold_to_out"
  noise v(xcolumn.xsample_hold_s) ipd0 dec 20 1k 1g 1
  print all > noise_signal_{$level}.txt
  noise v(xcolumn.xsample_hold_s) ipd0 lin 2 9.9k 10.1k
  let density = onoise_total / 200
  echo "record signal_density iph=$level f=1e4 v2_per_hz=$&density"
  noise v(xcolumn.xsample_hold_s) ipd0 lin 2 990k 1010k
  let density = onoise_total / 2e4
  echo "record signal_density iph=$level f=1e6 v2_per_hz=$&density"

  * reset
  alter vrst dc = 0
  alter vshs dc = 0
  alter vshs_n dc = $supply
  alter vshr dc = $supply
  alter vshr_n dc = 0
  op
  let pd = v(pd0)
  let col = v(xcolumn.col)
  let at_node = v(xcolumn.xsample_hold_r)
  echo "record reset iph=$level pd=$&pd col=$&col node=$&at_node"
  noise v(xcolumn.xsample_hold_r) ipd0 dec 20 1k 1g 1
  print all > noise_reset_{$level}.txt
  noise v(xcolumn.xsample_hold_r) ipd0 lin 2 9.9k 10.1k
  let density = onoise_total / 200
  echo "record reset_density iph=$level f=1e4 v2_per_hz=$&density"
  noise v(xcolumn.xsample_hold_r) ipd0 lin 2 990k 1010k
  let density = onoise_total / 2e4
  echo "record reset_density iph=$level f=1e6 v2_per_hz=$&density"

  * chain
  alter vrst dc = $supply
  alter vshr dc = 0
  alter vshr_n dc = $supply
  op
  let pd = v(pd0)
  let col = v(xcolumn.col)
  let at_node = v(out)
  echo "record chain iph=$level pd=$&pd col=$&col node=$&at_node"
  noise v(out) ipd0 dec 20 1k 1g 1
  print all > noise_chain_{$level}.txt
  noise v(out) ipd0 lin 2 9.9k 10.1k
  let density = onoise_total / 200
  echo "record chain_density iph=$level f=1e4 v2_per_hz=$&density"
  noise v(out) ipd0 lin 2 990k 1010k
  let density = onoise_total / 2e4
  echo "record chain_density iph=$level f=1e6 v2_per_hz=$&density"
end
rusage time
.endc

.end
