brownout: recovery of VREF1 and the supply current after a supply dip to {dip} for {hold}, returning over {edge}
.include ../circuits/bgr_top.spice
.include loads.spice

* up at 100 us, down in 10 us at 8 ms, back from 8 ms + {hold} over {edge}, 10 ohm source;
* the post script takes the start of the return from the same hold (SIGNOFF_HOLD)
.param edge=10u hold=1m
VSUP sup 0 pwl(0 0 100u {vdd} 8m {vdd} 8.01m {dip} {8m + hold} {dip} {8m + hold + edge} {vdd})
RSUP sup vdd 10

.include code_pins.spice

XDUT vdd 0 trim2 trim1 trim0 0 vref1 vref2 vref2r bgr_top
XLOADS vref1 vref2 vref2r 0 bgr_loads

* a little over 16 ms after the return, so that the last window of the current lies inside the trace
.tran 5u {hold + 24.05m}

.control
save v(vref1) i(vsup)
run
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata brownout.txt v(vref1) i(vsup)
.endc
.end
