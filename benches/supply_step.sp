supply_step: VREF1, the supply current and the junctions through a supply step of {size} V in 10 us
.include ../circuits/bgr_top.spice
.include loads.spice

* up to the first level in 100 us, then a step to the second at 12 ms in 10 us, 10 ohm source
* A rising step starts at {low} and a falling one ends there. The post script is given the step's
* time and edge in its own arguments.
.param low=2.8 size=0.5 rising=1
VSUP sup 0 pwl(0 0 100u {low + (rising > 0.5 ? 0 : size)} 12m {low + (rising > 0.5 ? 0 : size)} 12.01m {low + (rising > 0.5 ? size : 0)})
RSUP sup vdd 10

.include code_pins.spice

XDUT vdd 0 trim2 trim1 trim0 0 vref1 vref2 vref2r bgr_top
XLOADS vref1 vref2 vref2r 0 bgr_loads

* the rail's output and its default's gate are traced too, because the default must stay off
* while the loop runs

* 8 ms after the step, which reads a settle time of up to 7 ms against the last ms
.tran 5u 20.01m

.control
shell python3 $ROOT/benches/junctions.py run.sp
source junction_nodes.ngs
save v(vref1) i(vsup) v(xdut.vq) v(xdut.xrail.d) $junction_nodes
run
source junction_max.ngs
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata step.txt v(vref1) i(vsup) v(xdut.vq) v(xdut.xrail.d) junction_max junction_index
.endc
.end
