* a rail shaped like bgr_rail, and a block after it with a device of the same name
.subckt bgr_rail VDD VSS VQ PB NB VGR H
XPASS VQ PG VDD W sky130_fd_pr__pfet_g5v0d10v5 w=128 l=4 ad=64 as=64 pd=129 ps=129
XPD PG PG VDD W sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=5 ps=5
XW1 W VQ VDD W sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=2 ps=2
XCQ VQ VSS sky130_fd_pr__cap_mim_m3_1 w=120 l=120
XT1 X VGR VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
XS1 X NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=5 as=5 pd=21 ps=21
XFC PG NB X VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5
CWPG PG VSS 10f
.ends bgr_rail

.subckt bgr_other VDD VSS VQ
XPASS VQ PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=3 ps=3
.ends bgr_other
