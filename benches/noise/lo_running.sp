noise bench LO running: the three injected tones at the IF pin, from the held bias

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/menhalflo_mixer.spice

* SUPPLY AND RANGE
Vdd VDD 0 {vdd}
Vmode MODE 0 {$HI*vdd}

* LO, 0.4 V PEAK DIFFERENTIAL FROM 100 OHM
Vlop LOPOPEN 0 SIN(0 0.2 433e6)
Vlon LONOPEN 0 SIN(0 -0.2 433e6)
Rlop LOPOPEN LOP 50
Rlon LONOPEN LON 50

* QUIET RF FROM THE LNA'S 1 KOHM
Vrf RFOPEN 0 DC 0
Rrf RFOPEN RF 1k

* BLOCKS
Xref VDD 0 VTAIL ILD ISV VCAS ptat_ref
Xservo VDD 0 ISV IFI VB MODE dc_servo
Xmix VDD 0 LOP LON RF MODE IF VTAIL ILD VCAS VB IFI LDP LDN G1 G2 mixer_core
Xwires 0 RF IFI IF VB LOP LON wire_loads
Cload IF 0 0.3p

* INJECTED TONES
Itail 0 VTAIL DC 0 SIN(0 $TAIL_AMP $TAIL_HZ)
Iifi 0 IFI DC 0 SIN(0 $LOAD_AMP $LOAD_HZ)
Ivb 0 VB DC 0 SIN(0 $VB_AMP $VB_HZ)

* SERVO START
* VB and the compensation node start at the bias that the block run found for I_tot, IFI at
* mid-supply and the driver outputs at their mean with the LO running, as in the model bench.
.ic v(vb)=$VB_START v(xservo.vbo)=$VB_START v(ifi)=$MID v(if)=$MID
.ic v(ldp)=$LDP_START v(ldn)=$LDN_START

.save v(if)

.control
set num_threads=1
tran 25p $STOP $START 100p
rusage time

linearize v(if)
let if = v(if)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata lo_running.txt if
.endc
.end
