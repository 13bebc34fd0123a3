menhalflo-mixer IF response, three RF tones for IF offsets of 1.5, 2 and 2.5 MHz

.include circuits/menhalflo_mixer.spice
.include benches/mixer_dut.inc

* SUPPLY AND RANGE
Vdd VDD 0 {vdd}
Vmode MODEDRIVE 0 {hi*vdd}
Rmode MODEDRIVE MODE 1k

* THREE RF TONES OF 1 MV FROM 1 KOHM
Vrf1 RF1 0 SIN(0 1m 867.5e6)
Vrf2 RF2 RF1 SIN(0 1m 868e6)
Vrf3 RFOPEN RF2 SIN(0 1m 868.5e6)
Rrf RFOPEN RF 1k

.save v(if)

.control
* Same settling as the mixer bench, then 4 us, so that each half of the window holds whole periods of 0.5 MHz.
tran 25p 22u 18u 100p
rusage time
linearize v(if)
let if = v(if)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata window.txt if
.endc
.end
