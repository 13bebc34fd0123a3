lo_driver block bench

.include circuits/lo_driver.spice
.include circuits/ptat_ref.spice
.include circuits/shm_core.spice
Vdd VDD 0 {vdd}
Xdrv VDD 0 VTAIL LOP LON LDP LDN lo_driver
Xcore 0 LDP LDN RF VB VCAS IFI G1 G2 shm_core

* PTAT REFERENCE AND TEMPERATURE
* The reference has a supply of its own, so that idd_ua reads the driver alone. Its load and servo
* outputs return to that supply, which leaves the tail's reference as in the circuit.
Vddref VDDREF 0 {vdd}
Xref VDDREF 0 VTAIL VDDREF VDDREF VCASREF ptat_ref
Btk TK 0 V=temper+273.15
Rtk TK 0 1k

* LO SOURCE
Vlop SP 0 sin(0 0.2 433e6)
Vlon SN 0 sin(0 -0.2 433e6)
Rlop SP LOP 50
Rlon SN LON 50

* CORE BIAS
Vb VB 0 0.5
Vc VCAS 0 0.85
Vi IFI 0 0.9
Rrf RF 0 1k

* WIRE LOADS
Cg1 G1 0 20f
Cg2 G2 0 20f
Cwp LDP 0 15f
Cwn LDN 0 15f

* C_LO BOTTOM PLATES
Cbp LDP 0 8f
Cbn LDN 0 8f

.save v(G1) v(G2) v(TK) i(Vdd)

.control
* TAIL RATIO WITHOUT THE LO
* The tail and its reference are the same finger, so the ratio should hold 32 over the corners.
op
let tail_ratio = @m.xdrv.xmtail.msky130_fd_pr__nfet_01v8[id] / @m.xref.xmref.msky130_fd_pr__nfet_01v8[id]
echo "tail_ratio = $&tail_ratio"

* Settle 400 ns, then one 1 us window, which holds whole periods of 433 and 866 MHz.
tran 10p 1.4u 0.4u 10p
linearize v(G1) v(G2) v(TK) i(Vdd)
let n = length(time)
let dt = time[1] - time[0]
if n eq 100001 and abs(dt - 10p) lt 1f
else
  echo "lo_driver: no uniform 1 us window"
  quit 1
end

* drop the last point, so the sums cover whole periods
let t = time[0,n-2]
let g1 = v(G1)[0,n-2]
let g2 = v(G2)[0,n-2]
let idd = -i(Vdd)[0,n-2]

* FUNDAMENTAL PER GATE
let w1 = 2*pi*433e6
let c1 = mean(g1*cos(w1*t))
let s1 = mean(g1*sin(w1*t))
let c2 = mean(g2*cos(w1*t))
let s2 = mean(g2*sin(w1*t))
let amp1 = 2*sqrt(c1*c1 + s1*s1)
let amp2 = 2*sqrt(c2*c2 + s2*s2)
let lo_amp_mv = 1000*(amp1 + amp2)/2

* COMMON MODE AT 866 MHZ
let w2 = 2*pi*866e6
let cm = (g1 + g2)/2
let c3 = mean(cm*cos(w2*t))
let s3 = mean(cm*sin(w2*t))
let cm866_mv = 2000*sqrt(c3*c3 + s3*s3)

* n = 1.35 is an estimate and stays so until the shm_core bench gives the large-signal slope
let tk = mean(v(TK))
let vt = 1.380649e-23*tk/1.602176634e-19
let x_lo = lo_amp_mv/1000/(1.35*vt)

let idd_ua = 1e6*mean(idd)

* SANITY
* Fail where the coupling networks are still settling or the driver is dead.
let half = (n - 1)/2
let drift_mv = 1000*abs(mean(g1[0,half-1]) - mean(g1[half,n-2]))
if drift_mv lt 2 and lo_amp_mv gt 20 and lo_amp_mv lt 600 and idd_ua gt 20
else
  echo "lo_driver: implausible run, drift_mv $&drift_mv lo_amp_mv $&lo_amp_mv idd_ua $&idd_ua"
  quit 1
end

echo "lo_amp_mv = $&lo_amp_mv"
echo "x_lo = $&x_lo"
echo "cm866_mv = $&cm866_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
