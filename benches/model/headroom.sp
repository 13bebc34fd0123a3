model bench headroom: the drawn core with its driver, load and servo input, IFI swept with the LO running, HI range

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/menhalflo_mixer.spice

* SUPPLY AND RANGE
Vdd VDD 0 {vdd}
Vmode MODE 0 {vdd}

* LO AS IN THE MIXER BENCH, RF QUIET
Vlop LOPOPEN 0 SIN(0 0.2 433e6)
Vlon LONOPEN 0 SIN(0 -0.2 433e6)
Rlop LOPOPEN LOP 50
Rlon LONOPEN LON 50
Rrf RF 0 1k

* BLOCKS
Xref VDD 0 VTAIL ILD ISV VCAS ptat_ref
Xservo VDD 0 ISV IFI VB MODE dc_servo
Xmix VDD 0 LOP LON RF MODE IF VTAIL ILD VCAS VB IFI LDP LDN G1 G2 mixer_core
Xwires 0 RF IFI IF VB LOP LON wire_loads
Cload IF 0 0.3p

* HELD NODES
* IFI runs from mid-supply down to VSS, up to VDD and back to mid-supply at one rate, so that
* every level is passed once falling and once rising, and the node's charging current cancels
* in the mean of the two.
Vb VB 0 $VB_START
Vifi IFI 0 PWL(0 {vdd/2} $HOLD {vdd/2} $LOW 0 $HIGH {vdd} $STOP {vdd/2})

.save v(ifi) i(vifi)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* CORE AT THE BIAS FOR I_TOT
tran $STEP $STOP 0 100p
linearize v(ifi) i(vifi)
let ifi = v(ifi)
let ifi_current = i(vifi)
wrdata core_on.txt ifi ifi_current

* CORE OFF
alter vb dc = 0
tran $STEP $STOP 0 100p
linearize v(ifi) i(vifi)
let ifi = v(ifi)
let ifi_current = i(vifi)
wrdata core_off.txt ifi ifi_current
.endc
.end
