vref: VREF1, VREF2 and supply current after start-up
.include ../circuits/bgr_top.spice
.include loads.spice

* supply, 10 ohm source
VSUP sup 0 pwl(0 0 100u {vdd})
RSUP sup vdd 10

* default code 100, pins tied through 10 kohm
RT2 vdd trim2 10k
RT1 0 trim1 10k
RT0 0 trim0 10k

* VTEST at VSS as in the application, or driven near VREF1 as the tester does, which turns the test sinks on
.param vtest=0
VTST vtdrive 0 {vtest}
RTST vtdrive vtest 10k

XDUT vdd 0 trim2 trim1 trim0 vtest vref1 vref2 vref2r bgr_top
XLOADS vref1 vref2 vref2r 0 bgr_loads

* the buffer's sink against the unit current of the VEB branch, because a dead sink leaves VREF2 in range,
* and the rail's output, its headroom to the supply and to the core's top tail, and its own current
.control
* S4 keeps its name in the schematic and is flattened in the extracted core; a sourced script clears
* the save list, so it comes first
shell python3 $ROOT/benches/junctions.py run.sp --alias s4=xdut.xcore:s4
source alias_nodes.ngs
save v(vref1) v(vref2) v(vref2r) i(vsup)
save @m.xdut.xbuf.xk1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xveb.xt1.msky130_fd_pr__pfet_g5v0d10v5[id]
save v(vdd) v(xdut.vq) $alias_nodes
save @m.xdut.xrail.xs1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xrail.xs2.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 5u 10m
source alias_let.ngs
let sink = @m.xdut.xbuf.xk1.msky130_fd_pr__nfet_g5v0d10v5[id]
let unit = @m.xdut.xveb.xt1.msky130_fd_pr__pfet_g5v0d10v5[id]
* the rail's own current is all that its sink carries, the target branch and the pass gate's diode
let rail = @m.xdut.xrail.xs1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xrail.xs2.msky130_fd_pr__nfet_g5v0d10v5[id]
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata vref.txt v(vref1) v(vref2) v(vref2r) i(vsup) sink unit v(vdd) v(xdut.vq) s4 rail
.endc
.end
