* caplux calibration source: 1:10 subthreshold mirror steered onto the cal line
.subckt calibration_source vdd vss cal bias cal_lo cal_hi cal_pre

* mirror, 12 units in a common-centroid row (the reference, 1 to ilo, 10 to ihi)
* Each unit is written out so that it draws its own mismatch.
* The master is in the bias cell. The reference unit stays in the row as a dummy with its
* drain on vss: left diode-connected on a shared line, it would take a share of the
* 3.16 nA in every slice.
XMREF vss bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 um2 a unit keeps the 1:10 ratio within about 3% sigma in weak inversion
XMLO lo bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHI1 hi bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHI2 hi bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHI3 hi bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHI4 hi bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHI5 hi bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHI6 hi bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHI7 hi bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHI8 hi bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHI9 hi bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHI10 hi bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* steering, each branch to cal or to its replica load
XSLO cal cal_lo lo vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, a cascode in weak inversion at a few nA
XSLOR replica_lo cal_lo_n lo vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSHI cal cal_hi hi vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSHIR replica_hi cal_hi_n hi vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* select inverters
XILOP cal_lo_n cal_lo vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverters, they switch once a frame
XILON cal_lo_n cal_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIHIP cal_hi_n cal_hi vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIHIN cal_hi_n cal_hi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica loads and the line hold, each drawn as the pixel's MCAL
XRLO vdd vdd replica_lo vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the idle drain where cal sits with this current
XRHI vdd vdd replica_hi vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPRE vdd cal_pre cal vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drawn as the pixel's MCAL, so MCAL takes over the current at the same level
.ends
