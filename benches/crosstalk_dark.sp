caplux crosstalk: pixels at 30 pA, 100 pA and 1 nA with every other row dark, a priming frame and a read frame

.include $ROOT/benches/rig/column.inc
.include $ROOT/benches/rig/sequencer.inc

* image mode throughout
vmode2 mode2 0 0
vmode1 mode1 0 0
vmode0 mode0 0 0

* rows 4, 8 and 12 under test; crosstalk_dark.sp and crosstalk_bright.sp differ only in the rest
ipd0 pd0 0 0
ipd1 pd1 0 0
ipd2 pd2 0 0
ipd3 pd3 0 0
ipd4 pd4 0 3e-11
ipd5 pd5 0 0
ipd6 pd6 0 0
ipd7 pd7 0 0
ipd8 pd8 0 1e-10
ipd9 pd9 0 0
ipd10 pd10 0 0
ipd11 pd11 0 0
ipd12 pd12 0 1e-09
ipd13 pd13 0 0
ipd14 pd14 0 0
ipd15 pd15 0 0

.control
save v(out) v(xcolumn.col)
+ v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7) v(pd8) v(pd9) v(pd10) v(pd11) v(pd12) v(pd13) v(pd14) v(pd15)
tran 10n 2020u 0 0.44u

* read frame as in the frame bench: it starts 1008 us after row 0 of the priming frame (2.95 us)
let frame2 = 2.95e-6 + 1008e-6
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let slot = frame2 + $row * 63e-6
  let at_signal = slot + 4.9e-6
  let at_end = slot + 62e-6
  meas tran m_pd find v(pd$row) at=$&at_signal
  meas tran m_col find v(xcolumn.col) at=$&at_signal
  meas tran m_out find v(out) at=$&at_end
  let iph = @ipd$row[dc]
  echo "record pixel row=$row iph=$&iph out=$&m_out pd=$&m_pd col=$&m_col"
end
rusage time
.endc

.end
