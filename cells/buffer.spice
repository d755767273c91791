* Output buffer, a unity-gain difference amplifier (out = vref + vr - vs)

* The amplifier and its resistor network are separate subcircuits so that the
* loop bench can break the loop between the amplifier output and the network.

* two-stage Miller amplifier
* The bias line comes from the bias cell's 2 uA master, one 4/2 unit; long L so the
* copies track drain voltage.
.subckt buffer_amplifier vdd vss inp inm bias out

* bias mirror
xmtail tail bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two units, 4 uA, 0.15 V saturation keeps the pair alive at 1.55 V common mode
xmsink out bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ eight units, 16 uA, pulls 2 pF down at 8 V/us

* input pair
xminm first_mirror inm tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ moderate inversion, 39 uS at 2 uA, under 20 fF at the summing node
xminp first_out inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xminm

* first stage load
xmload_m first_mirror first_mirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same L as xmdrive so 1:8 cancels the systematic offset
xmload_o first_out first_mirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmload_m

* output stage
xmdrive out first_out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ eight load units at 16 uA, 200 uS puts the output pole near 15 MHz

* compensation
xnull first_out miller vss sky130_fd_pr__res_high_po w=0.69 l=27 $ 13 kOhm, about (1 + 2 pF/Cc)/gm of xmdrive, so the zero lands on the output pole
xmiller miller out sky130_fd_pr__cap_mim_m3_1 w=14 l=41.2 $ 1.15 pF puts the loop crossing near 2.7 MHz at a feedback factor of 1/2, bottom plate on out
.ends buffer_amplifier

* difference network
* 0.69 um keeps each resistor at about 31 fF, half of it at the summing node.
.subckt buffer_network vss vs vr vref inp inm out
xvs vs inm vss sky130_fd_pr__res_high_po w=0.69 l=423 $ 200 kOhm
xfeedback inm out vss sky130_fd_pr__res_high_po w=0.69 l=423 $ 200 kOhm
xvr vr inp vss sky130_fd_pr__res_high_po w=0.69 l=423 $ 200 kOhm
xvref inp vref vss sky130_fd_pr__res_high_po w=0.69 l=423 $ 200 kOhm
.ends buffer_network

.subckt buffer vdd vss vs vr vref bias out
xamplifier vdd vss inp inm bias out buffer_amplifier
xnetwork vss vs vr vref inp inm out buffer_network
.ends buffer
