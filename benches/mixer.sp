menhalflo-mixer whole-circuit transient, one range

.include circuits/mixer_core.spice
.include circuits/menhalflo_mixer.spice

* SUPPLY AND RANGE
Vdd VDD 0 {vdd}
Vmode MODEDRIVE 0 {hi*vdd}
Rmode MODEDRIVE MODE 1k

* RF FROM THE LNA'S 1 KOHM
Vrf RFOPEN 0 SIN(0 1m 868e6)
Rrf RFOPEN RF 1k

* LO, 0.4 V PEAK DIFFERENTIAL FROM 100 OHM
Vlop LOPOPEN 0 SIN(0 0.2 433e6)
Vlon LONOPEN 0 SIN(0 -0.2 433e6)
Rlop LOPOPEN LOP 50
Rlon LONOPEN LON 50

Xdut VDD 0 RF LOP LON MODE IF menhalflo_mixer
Cload IF 0 0.3p

.save v(if) v(xdut.g1) v(xdut.g2) i(vdd)

.control
* The servo settles for 16 us after the LO starts, and only the 2 us window after it is kept.
* The 60 ps ceiling gives 19 steps per RF period and moves the gain by 0.02 dB against 40 ps.
tran 25p 18u 16u 60p
rusage time
linearize v(if) v(xdut.g1) v(xdut.g2) i(vdd)
let if = v(if)
let gate1 = v(xdut.g1)
let gate2 = v(xdut.g2)
let supply = i(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata window.txt if gate1 gate2 supply
.endc
.end
