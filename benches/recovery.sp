menhalflo-mixer recovery from LO start and from both MODE changes

.include circuits/menhalflo_mixer.spice
.include benches/mixer_dut.inc

* EVENTS
* The LO starts at 0 from the LO-off operating point, the other range at 30 us, back at 60 us.
Vdd VDD 0 {vdd}
Vmode MODEDRIVE 0 PWL(0 {hi*vdd} 30u {hi*vdd} 30.01u {(1-hi)*vdd} 60u {(1-hi)*vdd} 60.01u {hi*vdd})
Rmode MODEDRIVE MODE 1k

* RF OF RF_MV FROM 1 KOHM, QUIET AT 0
Vrf RFOPEN 0 SIN(0 {rf_mv*1m} 868e6)
Rrf RFOPEN RF 1k

.save v(if) v(vdd)

.control
tran 1n 90u 0 100p
rusage time

* The post script reads IF on a uniform 1 ns grid.
linearize v(if)
let if = v(if)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata recovery.txt if
.endc
.end
