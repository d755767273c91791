* caplux delta-reset sampling pair
.subckt sampling_pair vdd vss col shs shs_n shr shr_n bias vs vr

* signal branch
* Keep the nfet at L = 1 um. At 0.5 um its leakage with col at 0 V after
* deselect drooped the hold node by 8 to 20 mV in 60 us at ff_hot.
XPASSN_S col shs hold_s vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* twice the nfet width, so the two channel charges cancel near the reset level
XPASSP_S col shs_n hold_s vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 0.5 pF, top plate on the hold node
XHOLD_S hold_s vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=38.63
* own n-well on vs, so no body effect; 20/0.5 keeps vr 0.36 V below vdd at ss_cold
XFOLLOW_S vss hold_s vs vs sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* six fingers of the bias cell's master unit, Vdsat 0.07 V at ss_cold and 0.1 V at ff_hot
XLOAD_S vs bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=84 l=2 nf=6 ad=12.18 as=16.24 pd=85.74 ps=114.32

* reset branch, drawn as the signal branch
XPASSN_R col shr hold_r vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPASSP_R col shr_n hold_r vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHOLD_R hold_r vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=38.63
XFOLLOW_R vss hold_r vr vr sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLOAD_R vr bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=84 l=2 nf=6 ad=12.18 as=16.24 pd=85.74 ps=114.32
.ends
