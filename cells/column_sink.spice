* caplux column current sink, 3 uA, three copies of the bias cell's 1 uA master
.subckt column_sink vdd col bias vss

* Every gate sits on the bias line, so each lower device runs in triode under its
* wide cascode and the cascode needs no line of its own. The tap settles near
* 0.1 V, which keeps the sink within 1% down to 0.2 V at ss_cold.
* 4/4 lower units, long for matching and a steady ratio over temperature; 32/2
* cascodes, 16 times the lower W/L, which sets the tap voltage
XMIRROR_OUT1 tap_out bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIRROR_OUT2 tap_out bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIRROR_OUT3 tap_out bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCASCODE_OUT1 col bias tap_out vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XCASCODE_OUT2 col bias tap_out vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XCASCODE_OUT3 col bias tap_out vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends
