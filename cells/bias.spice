* caplux bias cell: the masters of the column's four bias lines, at the left edge of an array
.subckt bias vdd vss bias_sink bias_sample bias_buffer bias_cal

* Each master is one unit of its slaves, drawn as they are. Each line carries a MIM of about
* twice one slice's gate load on it, to the slaves' source rail, so a charge that one slice
* couples onto the line moves it at most a third as far as it would alone.

* column sink, 1 uA into bias_sink; the slice's 3 uA sink is three copies of this stack
XSINK_MIRROR sink_tap bias_sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSINK_CASCODE bias_sink bias_sink sink_tap vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XSINK_DECAP bias_sink vss sky130_fd_pr__cap_mim_m3_1 w=11.5 l=42 $ about 1 pF against 0.5 pF of gates a slice

* sampling pair, 1 uA out of bias_sample
XSAMPLE bias_sample bias_sample vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ one finger of the loads, so the 1:6 ratio stays within one model bin
XSAMPLE_DECAP bias_sample vdd sky130_fd_pr__cap_mim_m3_1 w=11.5 l=42 $ to vdd, the loads' source; about 1 pF against 0.45 pF a slice

* buffer, 2 uA into bias_buffer
XBUFFER bias_buffer bias_buffer vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit of the tail and the output sink
XBUFFER_DECAP bias_buffer vss sky130_fd_pr__cap_mim_m3_1 w=11.5 l=17 $ about 0.4 pF against 0.17 pF a slice

* calibration reference, 3.16 nA into bias_cal
XCAL bias_cal bias_cal vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one mirror unit, drawn between two dummies as in the slice
* At 3.16 nA the master's gm is about 55 nS, so the line is the weakest node of the bias:
* with a slice's 0.95 pF of gates and this capacitor its time constant is about 50 us, and
* about 85 us with three slices. It is paid once, at power-up.
XCAL_DECAP bias_cal vss sky130_fd_pr__cap_mim_m3_1 w=11.5 l=72 $ about 1.7 pF
.ends
