psrr: VREF1 ripple for a ripple on the supply
.include ../circuits/bgr_top.spice
.include loads.spice

* supply ramp, then 50 mV of ripple from 10 ms, 10 ohm source
.param fripple=1k
VSUP sup rip pwl(0 0 100u {vdd})
VRIP rip 0 sin(0 50m {fripple} 10m)
RSUP sup vdd 10

* default code 100, pins tied through 10 kohm
RT2 vdd trim2 10k
RT1 0 trim1 10k
RT0 0 trim0 10k

XDUT vdd 0 trim2 trim1 trim0 0 vref1 vref2 vref2r bgr_top
XLOADS vref1 vref2 vref2r 0 bgr_loads

* 500 samples a cycle; the fit reads four cycles and the current check 1 ms, both from 12 ms
.tran {2m / fripple} {max(13.5m, 12m + 5 / fripple)}

.control
save v(vdd) v(vref1) i(vsup)
run
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata psrr.txt v(vdd) v(vref1) i(vsup)
.endc
.end
