startup: VREF1 settling after a supply ramp from 0 V
.include ../circuits/bgr_top.spice
.include loads.spice

* supply ramp of {ramp}, 10 ohm source
VSUP sup 0 pwl(0 0 {ramp} {vdd})
RSUP sup vdd 10

.include code_pins.spice

XDUT vdd 0 trim2 trim1 trim0 0 vref1 vref2 vref2r bgr_top
XLOADS vref1 vref2 vref2r 0 bgr_loads

.control
save v(vref1) i(vsup)
tran 5u 20m
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata startup.txt v(vref1) i(vsup)
.endc
.end
