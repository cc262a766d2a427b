* bgr_veb_branch: emitter-base voltage of a pnp_05v5 at I0
.subckt bgr_veb_branch VDD VSS PB V1

* self-cascode copy of the unit source
XT1 tm PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=20 ad=1.25 as=1.25 pd=6 ps=6
XT2 V1 PB tm VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21

* the larger pnp gives the lower VEB and the smaller mismatch
XQ1 VSS VSS V1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* wire estimate
CWV1 V1 VSS 20f
.ends bgr_veb_branch
