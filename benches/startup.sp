ptat_ref start-up bench

* SUPPLY
* Vblock reads the block's own current, apart from the loads
Vdd VDD 0 PWL(0 0 {ramp_us*1u} {vdd})
Vblock VDD VBLOCK 0

Xref VBLOCK 0 ILO ILD ISV VCAS ptat_ref

* CLIENT LOADS
Vlo ILO LOD 0
XNLO LOD LOD 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
Vld LDD ILD 0
XPLD LDD LDD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
Vsv SVD ISV 0
XPSV SVD SVD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* CASCODE
* The core pair is modelled as a sink of 12 times I_LD (60 uA in HI), so it tracks the reference.
Ecd CD 0 VDD 0 0.5
XMC CD VCAS CS 0 sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
Fcs CS 0 Vld 12
Rcs CS 0 10Meg

* step of a thousandth of the ramp keeps the 1 ms run short
.tran {ramp_us*1n+10n} {ramp_us*1u+20u}

.control
run

* FINAL VALUES
let n = length(time)
let lo_current = i(vlo)
let final = lo_current[n-1]
let iref_ua = 1e6*final
let ild_ua = 1e6*i(vld)[n-1]
let isv_ua = 1e6*i(vsv)[n-1]
let vcas_v = v(vcas)[n-1]
let idd_ref_ua = 1e6*(i(vblock)[n-1] - final)
let cascode_source = v(cs)[n-1]

* SETTLING
* Settling is the last sample outside 5 %, from vectors because a failed meas would keep an old value.
let outside = abs(lo_current - final) gt 0.05*abs(final)
let settle_us = 1e6*vecmax(time*outside)

if final < 1e-7
  echo "reference did not start, I_LO = $&final A"
  quit 1
end

echo "settle_us = $&settle_us"
echo "iref_ua = $&iref_ua"
echo "ild_ua = $&ild_ua"
echo "isv_ua = $&isv_ua"
echo "vcas_v = $&vcas_v"
echo "idd_ref_ua = $&idd_ref_ua"
echo "cascode source at $&cascode_source V"
.endc

.end
