startup: VREF1 settling after a supply ramp from 0 V
.include ../circuits/bgr_top.spice
.include loads.spice

* supply ramp of {ramp}, 10 ohm source
VSUP sup 0 pwl(0 0 {ramp} {vdd})
RSUP sup vdd 10

* pins tied through 10 kohm to the rail of their bit, default code 100
.param code=4
.param bit2={floor(code / 4)} bit1={floor(code / 2) - 2 * floor(code / 4)} bit0={code - 2 * floor(code / 2)}
RH2 vdd trim2 {bit2 > 0.5 ? 10k : 1e15}
RL2 0 trim2 {bit2 > 0.5 ? 1e15 : 10k}
RH1 vdd trim1 {bit1 > 0.5 ? 10k : 1e15}
RL1 0 trim1 {bit1 > 0.5 ? 1e15 : 10k}
RH0 vdd trim0 {bit0 > 0.5 ? 10k : 1e15}
RL0 0 trim0 {bit0 > 0.5 ? 1e15 : 10k}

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
