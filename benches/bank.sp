feedback bank: capacitance of each group from the AC current at 1 MHz

* one copy of the bank for each group, that group driven and every other terminal at AC ground
x150 t150 d150 0 0 0 feedback_bank
x300 t300 0 d300 0 0 feedback_bank
x600 t600 0 0 d600 0 feedback_bank

v150 d150 0 dc 0 ac 1
v300 d300 0 dc 0 ac 1
v600 d600 0 dc 0 ac 1
vt150 t150 0 dc 0
vt300 t300 0 dc 0
vt600 t600 0 dc 0

* one more copy with the top plates driven, for their capacitance to everything but the bottom plates
xtop ttop b150 b300 b600 0 feedback_bank
vtop ttop 0 dc 0 ac 1
vb150 b150 0 dc 0
vb300 b300 0 dc 0
vb600 b600 0 dc 0

.control
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let c150_ff = abs(imag(i(vt150)))/omega*1e15
let c300_ff = abs(imag(i(vt300)))/omega*1e15
let c600_ff = abs(imag(i(vt600)))/omega*1e15
let bottom150_ff = abs(imag(i(v150)))/omega*1e15 - c150_ff
let bottom300_ff = abs(imag(i(v300)))/omega*1e15 - c300_ff
let bottom600_ff = abs(imag(i(v600)))/omega*1e15 - c600_ff
let top_ff = abs(imag(i(vtop)))/omega*1e15 - c150_ff - c300_ff - c600_ff
let ratio_300_150 = c300_ff/c150_ff
let ratio_600_150 = c600_ff/c150_ff
print c150_ff c300_ff c600_ff
print bottom150_ff bottom300_ff bottom600_ff top_ff
print ratio_300_150 ratio_600_150
.endc
.end
