caplux row crosstalk: two test pixels integrated twice among dark rows, then among rows at 1 uA

.include $ROOT/benches/rig/column.inc

* The test photocurrents are the first two 0.2-decade points above the bend of the transfer curve
* at tt, where a bright background moves the output most (caplux characterisation, section
* Crosstalk between rows). They follow the pixel's C at pd, so they are set from that pixel's sweep.
.param light_first = 100p light_second = 158.489p

* Rows 7 and 8 hold the test pixels. The sequencer's image slots are replayed as sources on its
* own timing for four frames from row 7 and two more slots: a frame that primes every row, then
* three integrations of the test pixels, each exactly 2000 cycles, in which every background row is
* read once at its own slot. The background rows are dark in the first two and at 1 uA in the
* third, lit once they are deselected in the second.
*
* Shortened against the crosstalk sweep: the sequencer is replayed, not co-simulated, every row is
* held in reset until 2 us, and the run ends once the second test pixel's last read reaches out.
* The priming frame stays, so that every read follows a reset in its own slot: a row released from
* reset while it is not selected starts about 20 mV higher.
.include $ROOT/benches/rig/row_crosstalk_slots.inc

.control
* The test pds float for much of a frame. At ngspice's default charge tolerance (10 fC) their
* levels drift with the time steps that the bright rows force, by about as much as the effect;
* 10 aC takes that below 0.1 mV (Design failures, section Charge tolerance on a floating pd).
option chgtol=1e-17
* A pixel at the bend sheds a charge error only over about 100 us, and at the default relative
* tolerance (1e-3) the dark reads there land 1.6 mV off (Design failures, section Crosstalk at the
* default relative tolerance).
option reltol=1e-4
save v(out) v(pd7) v(pd8) v(mark_first) v(mark_second)
tran 10n 4164u 0 0.44u

* each integration's out, and pd while SHS tracks (57.1 us before out is taken)
foreach integration 1 2 3
  meas tran t_first when v(mark_first)=0.5 rise=$integration
  meas tran t_second when v(mark_second)=0.5 rise=$integration
  meas tran m_first find v(out) at=$&t_first
  meas tran m_second find v(out) at=$&t_second
  let at_first = t_first - 57.1e-6
  let at_second = t_second - 57.1e-6
  meas tran pd_first find v(pd8) at=$&at_first
  meas tran pd_second find v(pd7) at=$&at_second
  let out_first$integration = m_first
  let out_second$integration = m_second
  echo "record read integration=$integration first_out=$&m_first first_pd=$&pd_first second_out=$&m_second second_pd=$&pd_second"
end

* bright less the mean of the two dark reads, and the second dark read less the first; null_mv is
* printed for each pixel, and each value is judged
let first_signed = (out_first3 - (out_first1 + out_first2) / 2) * 1e3
let second_signed = (out_second3 - (out_second1 + out_second2) / 2) * 1e3
let first_null = (out_first2 - out_first1) * 1e3
let second_null = (out_second2 - out_second1) * 1e3
echo "record difference first_mv=$&first_signed second_mv=$&second_signed first_null_mv=$&first_null second_null_mv=$&second_null"
let first_mv = abs(first_signed)
let second_mv = abs(second_signed)
let null_first = abs(first_null)
let null_second = abs(second_null)
echo "first_mv = $&first_mv"
echo "second_mv = $&second_mv"
echo "null_mv = $&null_first"
echo "null_mv = $&null_second"
rusage time
.endc

.end
