caplux array: the middle column's dark pixel read with its neighbours' pixels dark, then at 1 uA

.include $ROOT/benches/rig/array.inc

* Row 8 is reset in the slot at 0 us and read in the slots at 63, 126 and 189 us, each read after
* the same 55 us of integration. Its neighbours' pixels stay dark for the first two reads, which
* give the null row, and are lit once the second read has released the row, so the third read sees
* both neighbouring columns swing from 1 uA to the reset level.
.include $ROOT/benches/rig/array_slots.inc
ipd_left pd8_0 0 pwl 0 0 140u 0 140.01u 1u
ipd_right pd8_2 0 pwl 0 0 140u 0 140.01u 1u

.control
* A dark pd just out of reset is a floating node of about 50 fF. With ngspice's default charge
* tolerance of 10 fC the kicked level drifts by a few mV with the time steps that the other
* columns force, which alone read as a 3 mV shift here; at 10 aC the two reads agree to 0.1 mV.
option chgtol=1e-17
save v(out_0) v(out_1) v(out_2)
tran 10n 251u 0 0.44u
meas tran m_dark_first find v(out_1) at=123u
meas tran m_dark find v(out_1) at=186u
meas tran m_bright find v(out_1) at=249u
meas tran m_neighbour_dark find v(out_0) at=186u
meas tran m_neighbour_bright find v(out_0) at=249u
let neighbour_swing_mv = (m_neighbour_bright - m_neighbour_dark) * 1e3
let shift_mv = abs(m_bright - m_dark) * 1e3
let null_mv = abs(m_dark - m_dark_first) * 1e3
echo "neighbour_swing_mv = $&neighbour_swing_mv"
echo "shift_mv = $&shift_mv"
echo "null_mv = $&null_mv"
rusage time
.endc

.end
