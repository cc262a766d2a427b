brownout: VREF1 recovery after a supply dip to {dip}
.include ../circuits/bgr_top.spice
.include loads.spice

* up at 100 us, dip with 10 us edges from 8 ms to 9 ms, back at 9.01 ms, 10 ohm source
VSUP sup 0 pwl(0 0 100u {vdd} 8m {vdd} 8.01m {dip} 9m {dip} 9.01m {vdd})
RSUP sup vdd 10

* default code 100, pins tied through 10 kohm
RT2 vdd trim2 10k
RT1 0 trim1 10k
RT0 0 trim0 10k

XDUT vdd 0 trim2 trim1 trim0 vref1 vref2 bgr_top
XLOADS vref1 vref2 0 bgr_loads

.control
save v(vref1) i(vsup)
tran 5u 20m
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata brownout.txt v(vref1) i(vsup)
.endc
.end
