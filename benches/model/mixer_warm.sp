model bench transistors: the whole mixer, HI range, with the servo started at the held bias

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/menhalflo_mixer.spice
.include $ROOT/benches/mixer_dut.inc

* SUPPLY AND RANGE
Vdd VDD 0 {vdd}
Vmode MODEDRIVE 0 {vdd}
Rmode MODEDRIVE MODE 1k

* RF FROM THE LNA'S 1 KOHM
Vrf RFOPEN 0 SIN(0 $RF_AMPLITUDE 868e6)
Rrf RFOPEN RF 1k

* SERVO START
* VB and the compensation node start at the bias that the block run found for I_tot, IFI at
* mid-supply and the driver outputs at their mean with the LO running. The servo then trims
* the last millivolts within the settling time that the script gives, against 18 us from a
* cold start in the mixer bench.
.ic v(xdut.vb)=$VB_START v(xdut.xservo.vbo)=$VB_START v(xdut.ifi)=$MID v(if)=$MID
.ic v(xdut.ldp)=$LDP_START v(xdut.ldn)=$LDN_START

.save v(if) v(xdut.g1) v(xdut.g2) i(vdd)

.control
set num_threads=1
tran 25p $STOP $SETTLE 100p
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
