* a tail, a pair in its own well, a mirror, a pnp, a capacitor and a nested bias
.subckt bias_pair VDD VSS OUT
XT tail PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=20
+ ad=1.25 as=1.25 pd=6 ps=6
XP1 na in tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=5 as=5 pd=21 ps=21 $ first pair side
XP2 OUT OUT tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=5 as=5 pd=21 ps=21
XM1 na na VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=5 as=5 pd=21 ps=21
XM2 OUT na VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w = 10 l = 20 ad=5 as=5 pd=21 ps=21
XQ VSS nw in sky130_fd_pr__pnp_05v5_W3p40L3p40
XC OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XB VDD VSS PB bias
.ends bias_pair

.subckt bias VDD VSS PB
XD PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
IB PB VSS 1n
.ends bias
