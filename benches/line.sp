line: VREF1 at 2.8 V and at 4.5 V, 27 C
.include ../circuits/bgr_top.spice
.include loads.spice

* 2.8 V until 10 ms, then 4.5 V, 10 ohm source
VSUP sup 0 pwl(0 0 100u 2.8 10m 2.8 10.1m 4.5)
RSUP sup vdd 10

* default code 100, pins tied through 10 kohm
RT2 vdd trim2 10k
RT1 0 trim1 10k
RT0 0 trim0 10k

XDUT vdd 0 trim2 trim1 trim0 0 vref1 vref2 vref2r bgr_top
XLOADS vref1 vref2 vref2r 0 bgr_loads

.control
save v(vref1) i(vsup)
tran 5u 20m
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata line.txt v(vref1) i(vsup)
.endc
.end
