caplux dark at one temperature: the dark output of the column, at the temperature of the run

.include $ROOT/benches/rig/column.inc

* the dark bench's slots for row 0: a reset at 0 us, then the read 2000 cycles after the release,
* in the slot at 1008 us; the temperature is the run's (signoff sim --at temp=...)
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
tran 10n 1072u 0 0.44u
meas tran m_out find v(out) at=1070u
meas tran m_pd find v(pd0) at=1013.35u
echo "record dark out=$&m_out pd=$&m_pd"
rusage time
.endc

.end
