menhalflo-mixer whole-circuit transient, one range, three RF tones for IF offsets of 1.5, 2 and 2.5 MHz

.include circuits/menhalflo_mixer.spice
.include benches/mixer_dut.inc

* SUPPLY AND RANGE
Vdd VDD 0 {vdd}
Vmode MODEDRIVE 0 {hi*vdd}
Rmode MODEDRIVE MODE 1k

* THREE RF TONES OF 1 MV FROM THE LNA'S 1 KOHM
Vrf1 RF1 0 SIN(0 1m 867.5e6)
Vrf2 RF2 RF1 SIN(0 1m 868e6)
Vrf3 RFOPEN RF2 SIN(0 1m 868.5e6)
Rrf RFOPEN RF 1k

.save v(if) v(xdut.g1) v(xdut.g2) i(vdd)
.save @m.xdut.xref.xmlo.msky130_fd_pr__pfet_01v8[id] @m.xdut.xref.xmld.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xref.xmsv.msky130_fd_pr__nfet_01v8[id] v(xdut.vb)

.control
* The servo settles for 10 us after the LO starts, and only the 4 us window after it is kept, so
* that each half of the drift check holds whole periods of the 0.5 MHz tone spacing.
* The 100 ps ceiling moves the gain by 0.04 dB against 60 ps (tt, HI).
tran 25p 14u 10u 100p
rusage time

* PTAT REFERENCE OUTPUTS AND CORE BIAS
meas tran ilo avg @m.xdut.xref.xmlo.msky130_fd_pr__pfet_01v8[id]
meas tran ild avg @m.xdut.xref.xmld.msky130_fd_pr__nfet_01v8[id]
meas tran isv avg @m.xdut.xref.xmsv.msky130_fd_pr__nfet_01v8[id]
meas tran vb_v avg v(xdut.vb)
let ilo_ua = 1e6 * ilo
let ild_ua = 1e6 * ild
let isv_ua = 1e6 * isv
echo "ilo_ua = $&ilo_ua"
echo "ild_ua = $&ild_ua"
echo "isv_ua = $&isv_ua"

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
