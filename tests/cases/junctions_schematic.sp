* run at tt, 3.6 V, 27 C
.param MC_MM_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.option seed=1 gmin=1e-15 num_threads=1
.param vdd=3.6
.include junctions_cells.spice
VSUP sup 0 pwl(0 0 1u {vdd})
RSUP sup vdd 10
XDUT vdd 0 vref bias_pair
XLOAD 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
.control
shell python3 junctions.py run.sp
xcontrol is not a device
run
.endc
.end
