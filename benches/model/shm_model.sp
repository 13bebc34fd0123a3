model bench model: the Verilog-A pair driven at the gates as the transistors drive theirs

$PARAMETERS

* GATES
* G1 = LO1 + CM + RF and G2 = LO2 + CM + RF, each tone a cosine at the phase found on the
* transistors' gates.
Vrf RFX 0 SIN(0 {rf_amp} {rf_hz} 0 0 90)
Vrf2 RFY RFX SIN(0 {rf2_amp} {rf2_hz} 0 0 90)
Vcm CMRF RFY SIN(0 {cm_amp} 866e6 0 0 {90 + cm_deg})
Vlo1 G1 CMRF SIN(0 {lo1_amp} 433e6 0 0 90)
Vlo2 G2 CMRF SIN(0 {lo2_amp} 433e6 0 0 {90 + lo2_deg})

* PAIR, LOAD AND HOLD
* A hold crossing over at 100 kHz took part in the IF and added 0.14 dB at 2 MHz. At 1 kHz it
* only keeps the mean current, and each run starts it at the mean that the drive needs.
Vmid MID 0 {vdd/2}
Npair G1 G2 HOLD IFO MID pair
.model pair shm_pair n={n} itot={itot} dvt={dvt} rif={rif} cif={cif} vkload={vkload} vkcore={vkcore} fhold=1e3
.ic v(hold)=$HOLD v(ifo)=$MID

.control
pre_osdi shm_pair.osdi
set num_threads=1
tran $STEP $STOP $START $STEP
linearize v(ifo)
let if = v(ifo)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata window.txt if
.endc
.end
