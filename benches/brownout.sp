brownout: VREF1, the supply current and the junctions through a supply dip to {dip} for {hold}, returning over {edge}
.include ../circuits/bgr_top.spice
.include loads.spice

* up at 100 us, down in 10 us at 8 ms, back from 8 ms + {hold} over {edge}, 10 ohm source
* The post script takes the dip's times from the same hold and edge (SIGNOFF_HOLD, SIGNOFF_EDGE).
.param edge=10u hold=1m after=12m
VSUP sup 0 pwl(0 0 100u {vdd} 8m {vdd} 8.01m {dip} {8m + hold} {dip} {8m + hold + edge} {vdd})
RSUP sup vdd 10

.include code_pins.spice

XDUT vdd 0 trim2 trim1 trim0 0 vref1 vref2 vref2r bgr_top
XLOADS vref1 vref2 vref2r 0 bgr_loads

* {after} past the top of the return, so that a settle time past 5 ms is still read
.tran 5u {hold + edge + 8m + after}

.control
shell python3 $ROOT/benches/junctions.py run.sp
source junction_nodes.ngs
save v(vref1) i(vsup) $junction_nodes
run
source junction_max.ngs
set wr_singlescale
set wr_vecnames
* twelve digits, because the 200 ms dips step by less than 1 ns at the return, which eight did not resolve
option numdgt=12
wrdata brownout.txt v(vref1) i(vsup) junction_max junction_index
.endc
.end
