model bench blocks: the drawn core with its driver, load and servo input, VB and IFI held, HI range

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/menhalflo_mixer.spice

* SUPPLY AND RANGE
Vdd VDD 0 {vdd}
Vmode MODE 0 {vdd}

* TEMPERATURE PROBE
Btk TK 0 V=temper+273.15
Rtk TK 0 1g

* LO AND RF AS IN THE MIXER BENCH
Vlop LOPOPEN 0 SIN(0 0.2 433e6)
Vlon LONOPEN 0 SIN(0 -0.2 433e6)
Rlop LOPOPEN LOP 50
Rlon LONOPEN LON 50
Vrf RFOPEN 0 SIN(0 0 868e6)
Rrf RFOPEN RF 1k

* BLOCKS
* The servo's output and the core's VB are both held by Vb, so that the OTA's input at IFI
* sits near balance, as it does in the closed loop.
Xref VDD 0 VTAIL ILD ISV VCAS ptat_ref
Xservo VDD 0 ISV IFI VB MODE dc_servo
Xmix VDD 0 LOP LON RF MODE IF VTAIL ILD VCAS VB IFI LDP LDN G1 G2 mixer_core
Xwires 0 RF IFI IF VB LOP LON wire_loads
Cload IF 0 0.3p

* HELD NODES
* Vifi carries the load's current less the core's, and a 2 MHz probe when the load is measured.
Vb VB 0 $VB_START
Vmid MID 0 {vdd/2}
Vifi IFI MID DC 0 SIN(0 0 2e6)

.save v(g1) v(g2) v(if) v(ifi) v(tk) i(vifi) v(ldp) v(ldn)

.control
set num_threads=1

* GATE TONES AT I_TOT
alter @vrf[sin] = [ 0 1m 868e6 ]
tran 25p 1.2u 0.2u 25p
linearize v(g1) v(g2) i(vifi)
let gate1 = v(g1)
let gate2 = v(g2)
let ifi_current = i(vifi)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata gates.txt gate1 gate2 ifi_current

* IF LOAD WITH THE LO RUNNING
* A 10 mV probe at 2 MHz on IFI with the RF off gives the admittance at IFI and the transfer to IF.
* The 100 ps step moves R_IF by 0.2 % and C_IF by 0.5 % against 25 ps.
alter @vrf[sin] = [ 0 0 868e6 ]
alter @vifi[sin] = [ 0 10m 2e6 ]
tran 25p 1.2u 0.2u 100p
linearize v(ifi) v(if) i(vifi)
let ifi = v(ifi)
let if = v(if)
let ifi_current = i(vifi)
wrdata load.txt ifi if ifi_current
.endc
.end
