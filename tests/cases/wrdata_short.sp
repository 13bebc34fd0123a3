wrdata format case for the measurement tests
V1 a 0 SIN(0.9 4m 2e6)
R1 a 0 1k
.control
tran 25p 20.0001u 20u 25p
linearize v(a)
let if = v(a)
let gate1 = v(a)*0.5
let gate2 = v(a)*0.25
let supply = -2.5e-4 + 0*v(a)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wrdata_short.txt if gate1 gate2 supply
.endc
.end
