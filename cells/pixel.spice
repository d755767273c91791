* caplux pixel: linear-logarithmic, pfet reset to vdd, native nfet select in the follower's source
.subckt pixel vdd vss vlog pd col cal rst_n sel cal_en

* reset
XMRST pd rst_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.7 kOhm at ss_cold, so 1 uA sags the reset sample by under 2 mV

* log load
XMLOG vdd vlog pd vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ log level 2.39 V at 30 pA (tt), 91 mV/decade; L = 1 for slope and matching

* follower and row select
XMSF vdd pd mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drawn as two fingers of 1 um, so the diffusion stays 1 um tall and 3 um below the junction
XMSEL mid sel col vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ native, so a gate at vdd passes a column at the reset level; off with the gate at vss down to a 0.4 V column

* calibration injection
XMCAL pd cal_en cal vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drawn as MPRE in the calibration source, so it conducts at the level where MPRE held cal

* photodiode and integration capacitor
XDPD vss pd sky130_fd_pr__diode_pw2nd_05v5 area=39.0625 perim=25 $ 6.25 um square, centred and open to light, a 15.2% fill factor in the 16 x 16 um pixel
XCPD pd vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ beside the junction; C at pd 62 fF at tt and 70 fF at ss_cold, under the 83 fF that the model bench's waits allow, and row 1 at ff_hot keeps 48 mV/decade
.ends
