* trim pins tied through 10 kohm to the rail of their bit, default code 100
.param code=4
.param bit2={floor(code / 4)} bit1={floor(code / 2) - 2 * floor(code / 4)} bit0={code - 2 * floor(code / 2)}
RH2 vdd trim2 {bit2 > 0.5 ? 10k : 1e15}
RL2 0 trim2 {bit2 > 0.5 ? 1e15 : 10k}
RH1 vdd trim1 {bit1 > 0.5 ? 10k : 1e15}
RL1 0 trim1 {bit1 > 0.5 ? 1e15 : 10k}
RH0 vdd trim0 {bit0 > 0.5 ? 10k : 1e15}
RL0 0 trim0 {bit0 > 0.5 ? 1e15 : 10k}
