psrr: VREF1 ripple for a 1 kHz ripple on the supply
.include ../circuits/bgr_top.spice
.include loads.spice

* supply ramp, then 50 mV of 1 kHz ripple from 10 ms, 10 ohm source
VSUP sup rip pwl(0 0 100u {vdd})
VRIP rip 0 sin(0 50m 1k 10m)
RSUP sup vdd 10

* default code 100, pins tied through 10 kohm
RT2 vdd trim2 10k
RT1 0 trim1 10k
RT0 0 trim0 10k

XDUT vdd 0 trim2 trim1 trim0 0 vref1 vref2 vref2r bgr_top
XLOADS vref1 vref2 vref2r 0 bgr_loads

.control
save v(vdd) v(vref1) i(vsup)
tran 2u 16m
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata psrr.txt v(vdd) v(vref1) i(vsup)
.endc
.end
