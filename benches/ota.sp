dc_servo OTA block bench

* SUPPLIES
Vdd VDD 0 {vdd}
Vddb VDDB 0 {vdd}

* TRANSCONDUCTANCE
* VB is held near its working point, and the AC current into the hold source is the OTA output
Bsvg ISVG 0 I=2.5u*(temper+273.15)/300.15
Vig SRCG 0 {vdd/2} ac 1
Rig SRCG IFIG 40k
Vhold VBG 0 0.45
Xgm VDD 0 ISVG IFIG VBG VDD dc_servo

* CLOSED LOOP
* a linear stand-in for the core (gain -60 from VB to IFI through the 40 kohm load) sets the balance point
Bsvb ISVB 0 I=2.5u*(temper+273.15)/300.15
Vib SRCB 0 {vdd/2}
Rib SRCB IFIB 40k
Bcore IFIB 0 I=1.5m*(v(GB1)+v(GB2)-0.9)/2
Xbal VDDB 0 ISVB IFIB VBB VDD dc_servo
XRB1 VBB GB1 0 sky130_fd_pr__res_high_po W=0.35 L=17.5
XRB2 VBB GB2 0 sky130_fd_pr__res_high_po W=0.35 L=17.5
CB1 GB1 0 600f
CB2 GB2 0 600f

* SLEW UP
Bsvu ISVU 0 I=2.5u*(temper+273.15)/300.15
Viu SRCU 0 PWL(0 {vdd/2} 1u {vdd/2} 1.1u {vdd/2+0.5})
Riu SRCU IFIU 40k
Xup VDD 0 ISVU IFIU VBU VDD dc_servo
XRU1 VBU GU1 0 sky130_fd_pr__res_high_po W=0.35 L=17.5
XRU2 VBU GU2 0 sky130_fd_pr__res_high_po W=0.35 L=17.5
CU1 GU1 0 600f
CU2 GU2 0 600f

* SLEW DOWN
Bsvd ISVD 0 I=2.5u*(temper+273.15)/300.15
Vid SRCD 0 PWL(0 {vdd/2} 1u {vdd/2} 1.1u {vdd/2-0.5})
Rid SRCD IFID 40k
Xdn VDD 0 ISVD IFID VBD VDD dc_servo
XRD1 VBD GD1 0 sky130_fd_pr__res_high_po W=0.35 L=17.5
XRD2 VBD GD2 0 sky130_fd_pr__res_high_po W=0.35 L=17.5
CD1 GD1 0 600f
CD2 GD2 0 600f

* RAILS
Bsvl ISVL 0 I=2.5u*(temper+273.15)/300.15
Vil SRCL 0 PWL(0 {vdd/2} 1u {vdd/2} 1.1u 0)
Ril SRCL IFIL 40k
Xlo VDD 0 ISVL IFIL VBL VDD dc_servo
XRL1 VBL GL1 0 sky130_fd_pr__res_high_po W=0.35 L=17.5
XRL2 VBL GL2 0 sky130_fd_pr__res_high_po W=0.35 L=17.5
CL1 GL1 0 600f
CL2 GL2 0 600f

Bsvh ISVH 0 I=2.5u*(temper+273.15)/300.15
Vih SRCH 0 PWL(0 {vdd/2} 1u {vdd/2} 1.1u {vdd})
Rih SRCH IFIH 40k
Xhi VDD 0 ISVH IFIH VBH VDD dc_servo
XRH1 VBH GH1 0 sky130_fd_pr__res_high_po W=0.35 L=17.5
XRH2 VBH GH2 0 sky130_fd_pr__res_high_po W=0.35 L=17.5
CH1 GH1 0 600f
CH2 GH2 0 600f

* START STATE
* the open-loop instances start from the middle of the VB range
.ic v(VBU)=0.45 v(VBD)=0.45 v(VBL)=0.45 v(VBH)=0.45

.save v(VBB) v(IFIB) v(SRCB) v(VBU) v(VBD) v(VBL) v(VBH) i(Vddb) i(Vhold)
.save @m.xbal.xta.msky130_fd_pr__pfet_01v8[id] @m.xbal.xtb.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1

ac lin 1 1k 1k
let gm_us = mag(i(vhold)) * 1e6
if gm_us < 0.01
  echo "ota: no transconductance"
  quit 1
end
set gm_text = "$&gm_us"

tran 20n 120u
linearize

* slopes over 3 to 13 us, after the input edge
let t3 = 150
let t13 = 650
let slew_up = (v(vbu)[t13] - v(vbu)[t3]) / 10
let slew_down = (v(vbd)[t3] - v(vbd)[t13]) / 10

* balance figures as means over the last 20 us
let last = length(time) - 1
let first = last - 1000
let idd = -mean(i(vddb)[first,last])
let itail_a = mean(@m.xbal.xta.msky130_fd_pr__pfet_01v8[id][first,last])
let itail_b = mean(@m.xbal.xtb.msky130_fd_pr__pfet_01v8[id][first,last])
let vb_bal = mean(v(vbb)[first,last])
let ifi_error = mean(v(ifib)[first,last]) - v(srcb)[last]
let slew_rail_up = (v(vbh)[t13] - v(vbh)[t3]) / 10
let slew_rail_down = (v(vbl)[t3] - v(vbl)[t13]) / 10
let vb_min = v(vbl)[last]
let vb_max = v(vbh)[last]

if slew_up <= 0 | slew_down <= 0 | vb_min >= vb_bal | vb_max <= vb_bal
  echo "ota: VB turns the wrong way"
  quit 1
end

let slew_up_v_per_us = slew_up
let slew_down_v_per_us = slew_down
let idd_ua = idd * 1e6
let itail_ua = (itail_a + itail_b) * 0.5e6
let vb_min_v = vb_min
let vb_max_v = vb_max
let vb_balance_v = vb_bal
let ifi_error_mv = ifi_error * 1e3
echo "gm_us = $gm_text"
echo "slew_up_v_per_us = $&slew_up_v_per_us"
echo "slew_down_v_per_us = $&slew_down_v_per_us"
echo "slew_rail_up_v_per_us = $&slew_rail_up"
echo "slew_rail_down_v_per_us = $&slew_rail_down"
echo "vb_min_v = $&vb_min_v"
echo "vb_max_v = $&vb_max_v"
echo "vb_balance_v = $&vb_balance_v"
echo "ifi_error_mv = $&ifi_error_mv"
echo "idd_ua = $&idd_ua"
echo "itail_ua = $&itail_ua"
quit 0
.endc
.end
