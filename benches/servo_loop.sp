servo_loop bench AC: DC servo loop gain at the LO-off operating point, broken at VB

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/menhalflo_mixer.spice

* SUPPLY AND RANGE
Vdd VDD 0 {vdd}
Vota VDD VDDOTA 0
Vmode MODEDRIVE 0 {$HI*vdd}
Rmode MODEDRIVE MODE 1k

* QUIET SOURCES
Rrf RF 0 1k
Rlop LOP 0 50
Rlon LON 0 50
Cload IF 0 0.3p

* TOP LEVEL WITH THE LOOP OPEN AT VB
* The servo's own supply runs through Vota so that its current can be read.
Xref VDD 0 VTAIL ILD ISV VCAS ptat_ref
Xservo VDDOTA 0 ISV IFI VBOTA MODE dc_servo
Xmixer VDD 0 LOP LON RF MODE IF VTAIL ILD VCAS VBCORE IFI LDP LDN G1 G2 mixer_core
Xwires 0 RF IFI IF VBCORE LOP LON wire_loads

* INJECTION
* Voltage and current injections in two runs give the exact return ratio, because the
* OTA's compensation is not negligible against the gate network at low frequency.
Vinj VBCORE VBOTA DC 0 AC 1
Iinj 0 VBOTA DC 0 AC 0

.control
set num_threads=1
op
let ifi_op = v(ifi)
let vb_op = v(vbota)
let ota_idd = i(vota) * 1e6
let tail_room = v(vdd) - v(xservo.sa)
let ota_tail_ratio = 7 * @m.xservo.xta.msky130_fd_pr__pfet_01v8[id] / @m.xservo.xmr.msky130_fd_pr__pfet_01v8[id]
let vcas_ratio = @m.xref.xmvp.msky130_fd_pr__pfet_01v8[id] / @m.xref.xm4.msky130_fd_pr__pfet_01v8[id]

ac dec 40 100 1g
let va = v(vbota)
let vb = v(vbcore)
let ia = -i(vinj)

alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 100 1g
let ib = -i(vinj)
let tv = -ac1.va / ac1.vb
let ti = (1 - ib) / ib
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loop.txt loop_db loop_phase

echo "ifi_op_v = $&op1.ifi_op"
echo "vb_op_v = $&op1.vb_op"
echo "ota_idd_ua = $&op1.ota_idd"
echo "ota_tail_room_v = $&op1.tail_room"
echo "ota_tail_ratio = $&op1.ota_tail_ratio"
echo "vcas_ratio = $&op1.vcas_ratio"
.endc
.end
