* run at ff, 4.5 V, 70 C
.param vdd=4.5
* core, extracted by Magic
.subckt core VDD VSS PB IN OUT
X0 OUT xgen_ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5 pd=21 as=5 ps=21 w=10 l=20
X1 xgen_s1 IN xgen_ng xgen_s1 sky130_fd_pr__pfet_g5v0d10v5 ad=5 pd=21 as=5 ps=21 w=10 l=20
X2 xgen_s1 xgen_s1 xgen_s1 xgen_s1 sky130_fd_pr__pfet_g5v0d10v5 ad=0.5 pd=3 as=52 ps=222 w=1 l=20
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.5 pd=3 as=14 ps=72 w=1 l=20
X4 net_12_5_30_2 PB xgen_s1 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=5 pd=21 as=5 ps=21 w=10 l=4
X5 VDD PB net_12_5_30_2 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.25 pd=6 as=1.25 ps=6 w=2.5 l=20
X6 VSS xgen_ng xgen_ng VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5 pd=21 as=5 ps=21 w=10 l=20
C0 xgen_ng VSS 1.52f
C1 OUT xgen_s1 0.21f
.ends core
VSUP vdd 0 {vdd}
XDUT vdd 0 pb in vref core
.end
