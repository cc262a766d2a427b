vref: VREF1, VREF2 and supply current after start-up
.include ../circuits/bgr_top.spice
.include loads.spice

* supply, 10 ohm source
VSUP sup 0 pwl(0 0 100u {vdd})
RSUP sup vdd 10

* default code 100, pins tied through 10 kohm, VTEST tied to VSS as in the application
RT2 vdd trim2 10k
RT1 0 trim1 10k
RT0 0 trim0 10k

XDUT vdd 0 trim2 trim1 trim0 0 vref1 vref2 vref2r bgr_top
XLOADS vref1 vref2 vref2r 0 bgr_loads

* the buffer's sink against the unit current of the VEB branch, because a dead sink leaves VREF2 in range
.control
save v(vref1) v(vref2) v(vref2r) i(vsup)
save @m.xdut.xbuf.xk1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xveb.xt1.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 5u 10m
let sink = @m.xdut.xbuf.xk1.msky130_fd_pr__nfet_g5v0d10v5[id]
let unit = @m.xdut.xveb.xt1.msky130_fd_pr__pfet_g5v0d10v5[id]
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata vref.txt v(vref1) v(vref2) v(vref2r) i(vsup) sink unit
.endc
.end
