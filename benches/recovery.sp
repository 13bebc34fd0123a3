menhalflo-mixer recovery from LO start and from both MODE changes

.include circuits/menhalflo_mixer.spice
.include benches/mixer_dut.inc

* EVENTS
* The LO starts at 0 from the LO-off operating point, the other range at 30 us, back at 60 us.
Vdd VDD 0 {vdd}
Vmode MODEDRIVE 0 PWL(0 {hi*vdd} 30u {hi*vdd} 30.01u {(1-hi)*vdd} 60u {(1-hi)*vdd} 60.01u {hi*vdd})
Rmode MODEDRIVE MODE 1k

* QUIET RF, RUNNING LO
Rrf RF 0 1k

.save v(if) v(vdd)

.control
tran 1n 90u 0 100p
rusage time

* SETTLING PER SEGMENT
* The IF pin follows IFI at DC, and R_F with the 0.3 pF load takes most of the 866 MHz ripple off it.
* Settled means within 20 mV of mid-supply to the end of the segment; a segment that ends outside
* the band reads its whole length of 30 us.
let error = abs(v(if) - v(vdd) / 2)
let out_start = (time lt 30u) * (error gt 0.02)
let out_change = (time ge 30u) * (time lt 60u) * (error gt 0.02)
let out_back = (time ge 60u) * (error gt 0.02)
let lo_start_settle_us = maximum(out_start * time) / 1u
let range_change_settle_us = maximum(out_change * (time - 30u)) / 1u
let range_back_settle_us = maximum(out_back * (time - 60u)) / 1u
meas tran if_error_start_v avg error from = 28u to = 30u
meas tran if_error_change_v avg error from = 58u to = 60u
meas tran if_error_back_v avg error from = 88u to = 90u

echo "lo_start_settle_us = $&lo_start_settle_us"
echo "range_change_settle_us = $&range_change_settle_us"
echo "range_back_settle_us = $&range_back_settle_us"
.endc
.end
