startup: VREF1 settling, overshoot and junctions after a supply ramp from 0 V
.include ../circuits/bgr_top.spice
.include loads.spice

* supply ramp of {ramp}, 10 ohm source
VSUP sup 0 pwl(0 0 {ramp} {vdd})
RSUP sup vdd 10

.include code_pins.spice

XDUT vdd 0 trim2 trim1 trim0 0 vref1 vref2 vref2r bgr_top
XLOADS vref1 vref2 vref2r 0 bgr_loads

* at least 8 ms after the top of the ramp, so that a settle time past 5 ms is still read
.tran 5u {max(20m, ramp + 8m)}

.control
shell python3 $ROOT/benches/junctions.py run.sp
source junction_nodes.ngs
save v(vref1) i(vsup) $junction_nodes
run
source junction_max.ngs
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata startup.txt v(vref1) i(vsup) junction_max junction_index
.endc
.end
