caplux dark: the dark output of the column at 27 C and at 85 C

.include $ROOT/benches/rig/column.inc

* d_cosim can't be started twice in one deck, so the two temperatures replay the sequencer's image
* slots for row 0 as sources: a reset at 0 us, then the next read of the row 2000 cycles after the
* release, in the slot at 1008 us. Every other row stays deselected, and the dummy row holds the
* column between.
.include $ROOT/benches/rig/dark_slots.inc

* no light
ipd0 pd0 0 0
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

.control
save v(out) v(pd0)
foreach temperature 27 85
  option temp = $temperature
  tran 10n 1072u 0 0.44u
  meas tran m_out find v(out) at=1070u
  meas tran m_pd find v(pd0) at=1013.35u
  echo "record dark temp=$temperature out=$&m_out pd=$&m_pd"
end
rusage time
.endc

.end
