caplux cal: one pixel read at 3.16 nA and 31.6 nA of light, then through its log low and log high slots

.include $ROOT/benches/rig/column.inc
.include $ROOT/benches/rig/cal_slots.inc

* Row 15 is reset in a slot at 5 us and read in image slots at 131 us (3.16 nA) and 257 us
* (31.6 nA), then in its log low slot at 383 us and its log high slot at 509 us with no light.
* Each change of light follows the release of the row's reset in the slot before (cycle 26).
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
ipd15 pd15 0 pwl 0 3.16n 145u 3.16n 145.01u 31.6n 271u 31.6n 271.01u 0

.control
save v(out) v(pd15)
tran 10n 575u 0 0.44u

* out at the end of each read slot (cycle 124, 450 ns after its clock edge)
let case = 1
foreach start 131 257 383 509
  let at_end = ($start + 62.45) * 1e-6
  meas tran m_out find v(out) at=$&at_end
  echo "record read case=$&case out=$&m_out"
  let case = case + 1
end
rusage time
.endc

.end
