menhalflo-mixer large-signal transient, HI range, one RF tone of rf_mv

.include circuits/menhalflo_mixer.spice
.include benches/mixer_dut.inc

* SUPPLY AND RANGE
Vdd VDD 0 {vdd}
Vmode MODEDRIVE 0 {vdd}
Rmode MODEDRIVE MODE 1k

* RF FROM THE LNA'S 1 KOHM
Vrf RFOPEN 0 SIN(0 {rf_mv*1m} 868e6)
Rrf RFOPEN RF 1k

.save v(if) v(xdut.ifi) i(vdd)

.control
* SETTLING
* The servo settles for the same time as in the mixer bench after the LO starts, and only the
* 2 us window after it is kept. Change settle here when the mixer bench's window moves.
let settle = 10u
let stop = settle + 2u
tran 25p $&stop $&settle 100p
rusage time

linearize v(if) v(xdut.ifi) i(vdd)
let if = v(if)
let ifi = v(xdut.ifi)
let supply = i(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata window.txt if ifi supply
.endc
.end
