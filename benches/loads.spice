* bench loads of the outputs
.subckt bgr_loads VREF1 VREF2 VREF2R VSS
* error-amplifier input on VREF1
XAMP VSS VREF1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
* 2 pF on VREF2 and on VREF2R
XCV2 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCV2R VREF2R VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.ends bgr_loads
