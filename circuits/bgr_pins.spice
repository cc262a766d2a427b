* bgr_pins: trim pins buffered onto VQ
.subckt bgr_pins VQ VSS TRIM2 TRIM1 TRIM0 T2 T1 T0

* two inverters a pin keep the code's polarity, and the core's switches then see VQ, not the pin's ripple
XP2A n2 TRIM2 VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=2 ps=2
XN2A n2 TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=2 ps=2
XP2B T2 n2 VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=2 ps=2
XN2B T2 n2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=2 ps=2

XP1A n1 TRIM1 VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=2 ps=2
XN1A n1 TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=2 ps=2
XP1B T1 n1 VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=2 ps=2
XN1B T1 n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=2 ps=2

XP0A n0 TRIM0 VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=2 ps=2
XN0A n0 TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=2 ps=2
XP0B T0 n0 VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=2 ps=2
XN0B T0 n0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=2 ps=2
.ends bgr_pins
