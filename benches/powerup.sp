menhalflo-mixer power-up with the LO running

.include circuits/menhalflo_mixer.spice
.include benches/mixer_dut.inc

* SUPPLY RAMP OF 1 US, LO ALREADY RUNNING
Vdd VDD 0 PWL(0 0 1u {vdd})
Vmode MODEDRIVE 0 PWL(0 0 1u {hi*vdd})
Rmode MODEDRIVE MODE 1k
Rrf RF 0 1k

.save v(if) v(vdd) v(xdut.vb)

.control
tran 1n 100u 0 100p
rusage time

* Settled means within 20 mV of mid-supply from then to the end of the run.
let error = abs(v(if) - v(vdd) / 2)
let outside = error gt 0.02
let powerup_settle_us = maximum(outside * time) / 1u
meas tran vb_end avg v(xdut.vb) from = 98u to = 100u

echo "powerup_settle_us = $&powerup_settle_us"
echo "vb_end_v = $&vb_end"
.endc
.end
