menhalflo-mixer recovery from power-up with the LO running and from both MODE changes

.include circuits/mixer_core.spice
.include circuits/menhalflo_mixer.spice

* EVENTS
* Power-up ramp of 1 us with the LO already running, the other range at 30 us, back at 60 us.
Vdd VDD 0 PWL(0 0 1u {vdd})
Vmode MODEDRIVE 0 PWL(0 0 1u {hi*vdd} 30u {hi*vdd} 30.01u {(1-hi)*vdd} 60u {(1-hi)*vdd} 60.01u {hi*vdd})
Rmode MODEDRIVE MODE 1k

* QUIET RF, RUNNING LO
Rrf RF 0 1k
Vlop LOPOPEN 0 SIN(0 0.2 433e6)
Vlon LONOPEN 0 SIN(0 -0.2 433e6)
Rlop LOPOPEN LOP 50
Rlon LONOPEN LON 50

Xdut VDD 0 RF LOP LON MODE IF menhalflo_mixer
Cload IF 0 0.3p

.save v(if) v(xdut.vb)

.control
tran 1n 90u 0 60p
rusage time
* The IF pin follows IFI at DC, and R_F with C_F takes off most of the 866 MHz ripple that IFI carries.
let ifi = v(if)

* SETTLING PER SEGMENT
* Settled means within 10 mV of the segment's mean over its last 2 us, to the end of the segment.
meas tran level_first avg v(if) from = 28u to = 30u
meas tran level_other avg v(if) from = 58u to = 60u
meas tran level_back avg v(if) from = 88u to = 90u
let out_first = (time lt 30u) * (abs(ifi - level_first) gt 0.01)
let out_other = (time ge 30u) * (time lt 60u) * (abs(ifi - level_other) gt 0.01)
let out_back = (time ge 60u) * (abs(ifi - level_back) gt 0.01)
let powerup_settle_us = maximum(out_first * time) / 1u
let range_change_settle_us = (maximum(out_other * time) - 30u) / 1u
let range_back_settle_us = (maximum(out_back * time) - 60u) / 1u

echo "powerup_settle_us = $&powerup_settle_us"
echo "range_change_settle_us = $&range_change_settle_us"
echo "range_back_settle_us = $&range_back_settle_us"
echo "ifi_first_v = $&level_first"
echo "ifi_other_v = $&level_other"
echo "ifi_back_v = $&level_back"
.endc
.end
