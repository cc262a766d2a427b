* bgr_buffer: source follower for the VREF2 test copy
.subckt bgr_buffer VDD VSS NB VREF1 VREF2

* wide and short, so its gate adds little to VREF1 and VREF2 sits near half of VREF1
XF1 VDD VREF1 VREF2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41

* self-cascode sink, one unit
XK1 km NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=5 as=5 pd=21 ps=21
XK2 VREF2 NB km VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41

* wire estimate
CWV2 VREF2 VSS 20f
.ends bgr_buffer
