ptat_ref start-up bench with the real clients

.include circuits/menhalflo_mixer.spice

* SUPPLY
* Vblock reads the reference's own current, apart from its clients
Vdd VDD 0 PWL(0 0 {ramp_us*1u} {vdd})
Vblock VDD VBLOCK 0

* TOP LEVEL WITH AMMETERS ON THE REFERENCE CURRENTS
* The LO tail's reference diode and its filter sit inside the block, so I_REF is read as a quarter
* of the load's reference current, a copy of the beta multiplier's NMOS diode.
Xref VBLOCK 0 VTAIL ILDREF ISVREF VCAS ptat_ref
Vld ILD ILDREF 0
Vsv ISV ISVREF 0
Xservo VDD 0 ISV IFI VB MODE dc_servo
Xmixer VDD 0 LOP LON RF MODE IF VTAIL ILD VCAS VB IFI LDP LDN G1 G2 mixer_core
Xwires 0 RF IFI IF VB LOP LON wire_loads

* QUIET PORTS, HI RANGE
Rrf RF 0 1k
Rlop LOP 0 50
Rlon LON 0 50
Rmode VDD MODE 1k
Cload IF 0 0.3p

* A step of a thousandth of the ramp keeps the 1 ms run short. The run goes on 100 us past the
* ramp, twelve time constants of the bias filters on VTAIL and VCAS.
.tran {ramp_us*1n+10n} {ramp_us*1u+100u}

.control
run

* FINAL VALUES
let n = length(time)
let ref_current = i(vld)/4
let final = ref_current[n-1]
let iref_ua = 1e6*final
let ild_ua = 1e6*i(vld)[n-1]
let isv_ua = 1e6*i(vsv)[n-1]
let vcas_v = v(vcas)[n-1]
let vtail_v = v(vtail)[n-1]
let ild_pin_v = v(ild)[n-1]
let isv_pin_v = v(isv)[n-1]
let idd_ref_ua = 1e6*i(vblock)[n-1]

* SETTLING
* Settling is the last sample outside 5 %, from vectors because a failed meas would keep an old value.
let outside = abs(ref_current - final) gt 0.05*abs(final)
let settle_us = 1e6*vecmax(time*outside)

* The filtered gate nodes count as settled within 1 mV of their final value.
let vtail_outside = abs(v(vtail) - vtail_v) gt 1m
let vtail_settle_us = 1e6*vecmax(time*vtail_outside)
let vcas_outside = abs(v(vcas) - vcas_v) gt 1m
let vcas_settle_us = 1e6*vecmax(time*vcas_outside)

if final < 1e-7
  echo "reference did not start, I_LD / 4 = $&final A"
  quit 1
end

echo "settle_us = $&settle_us"
echo "iref_ua = $&iref_ua"
echo "ild_ua = $&ild_ua"
echo "isv_ua = $&isv_ua"
echo "vcas_v = $&vcas_v"
echo "vtail_v = $&vtail_v"
echo "vtail_settle_us = $&vtail_settle_us"
echo "vcas_settle_us = $&vcas_settle_us"
echo "ild_pin_v = $&ild_pin_v"
echo "isv_pin_v = $&isv_pin_v"
echo "idd_ref_ua = $&idd_ref_ua"
.endc

.end
