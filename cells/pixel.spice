* caplux pixel: linear-logarithmic, pfet reset to vdd, pfet drain select
.subckt pixel vdd vss vlog pd col cal rst_n sel_n cal_en

* reset
XMRST pd rst_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.7 kOhm at ss_cold, so 1 uA sags the reset sample by under 2 mV

* log load
XMLOG vdd vlog pd vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ log level 2.39 V at 30 pA (tt), 91 mV/decade; L = 1 for slope and matching

* follower and row select
XMSF drain pd col vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L = 1 keeps the reset column near 1.53 V at ss_cold, below the sampling pair's ceiling
XMSEL drain sel_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain select, a few mV at 3 uA

* calibration injection
XMCAL pd cal_en cal vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drawn as MPRE in the calibration source, so it conducts at the level where MPRE held cal

* photodiode and integration capacitor
XDPD vss pd sky130_fd_pr__diode_pw2nd_05v5 area=20.01 perim=17.9 $ 4.6 x 4.35 um open to light, a 10% fill factor in the 16 x 12 um pixel
XCPD pd vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ over the log load; C at pd 52 fF at tt and 57 fF at ss_cold, under the 90 fF that the 40 us log injection allows
.ends
