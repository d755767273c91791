caplux crosstalk: test pixels swept over the bend, every other row dark, a priming frame and three read frames

.include $ROOT/benches/rig/column.inc
.include $ROOT/benches/rig/sequencer.inc

* image mode throughout
vmode2 mode2 0 0
vmode1 mode1 0 0
vmode0 mode0 0 0

* Rows 3, 7, 11 and 15 are under test, each after three background rows. A priming frame and
* three read frames sweep them from 10 pA to 1.58 nA in steps of 0.2 decade: each test pixel takes
* the next current 9 us into its slot, while it is in reset, so every read integrates one current
* for the whole 1 ms. crosstalk_dark.sp and crosstalk_bright.sp differ only in the background rows.
ipd0 pd0 0 0
ipd1 pd1 0 0
ipd2 pd2 0 0
ipd3 pd3 0 pwl 0 1e-11 1208.95u 1e-11 1208.955u 6.30957e-11 2216.95u 6.30957e-11 2216.955u 3.98107e-10
ipd4 pd4 0 0
ipd5 pd5 0 0
ipd6 pd6 0 0
ipd7 pd7 0 pwl 0 1.58489e-11 1460.95u 1.58489e-11 1460.955u 1e-10 2468.95u 1e-10 2468.955u 6.30957e-10
ipd8 pd8 0 0
ipd9 pd9 0 0
ipd10 pd10 0 0
ipd11 pd11 0 pwl 0 2.51189e-11 1712.95u 2.51189e-11 1712.955u 1.58489e-10 2720.95u 1.58489e-10 2720.955u 1e-09
ipd12 pd12 0 0
ipd13 pd13 0 0
ipd14 pd14 0 0
ipd15 pd15 0 pwl 0 3.98107e-11 1964.95u 3.98107e-11 1964.955u 2.51189e-10 2972.95u 2.51189e-10 2972.955u 1.58489e-09

.control
* The test pds float for most of a frame. At ngspice's default charge tolerance (10 fC) their
* levels drift with the time steps that the bright rows force, by about as much as the effect;
* 10 aC takes that below 0.1 mV at about twice the CPU.
option chgtol=1e-17
* At the default relative tolerance (1e-3) a pixel at the bend reads up to 1.6 mV off, about as
* much as the effect, because it sheds a charge error only over about 100 us; 1e-4 holds the
* bend to about 0.2 mV at about twice the CPU again.
option reltol=1e-4
save v(out) v(xcolumn.col)
+ v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7) v(pd8) v(pd9) v(pd10) v(pd11) v(pd12) v(pd13) v(pd14) v(pd15)
+ @ipd0[current] @ipd1[current] @ipd2[current] @ipd3[current] @ipd4[current] @ipd5[current] @ipd6[current] @ipd7[current] @ipd8[current] @ipd9[current] @ipd10[current] @ipd11[current] @ipd12[current] @ipd13[current] @ipd14[current] @ipd15[current]
tran 10n 4040u 0 0.44u

* each row's photocurrent by a plain name, because $row[current] would read as a list index
let light0 = @ipd0[current]
let light1 = @ipd1[current]
let light2 = @ipd2[current]
let light3 = @ipd3[current]
let light4 = @ipd4[current]
let light5 = @ipd5[current]
let light6 = @ipd6[current]
let light7 = @ipd7[current]
let light8 = @ipd8[current]
let light9 = @ipd9[current]
let light10 = @ipd10[current]
let light11 = @ipd11[current]
let light12 = @ipd12[current]
let light13 = @ipd13[current]
let light14 = @ipd14[current]
let light15 = @ipd15[current]

* each read frame starts a whole number of frames after row 0 of the priming frame (2.95 us)
foreach frame 1 2 3
  let start = 2.95e-6 + $frame * 1008e-6
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let slot = start + $row * 63e-6
    let at_signal = slot + 4.9e-6
    let at_end = slot + 62e-6
    meas tran m_iph find light$row at=$&at_signal
    meas tran m_col find v(xcolumn.col) at=$&at_signal
    meas tran m_out find v(out) at=$&at_end
    meas tran m_pd find v(pd$row) at=$&at_signal
    echo "record pixel frame=$frame row=$row iph=$&m_iph out=$&m_out pd=$&m_pd col=$&m_col"
  end
end
rusage time
.endc

.end
