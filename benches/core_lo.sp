core_lo drawn core bench
.include circuits/ptat_ref.spice
Vdd VDD 0 {vdd}
Xdut VDD 0 LOP LON RF MODE IF VTAIL ILD VCAS VB IFI LDP LDN G1 G2 mixer_core

* PTAT REFERENCE
* The tail's gate, the load's current and VCAS come from the reference block, as in the mixer.
Xref VDD 0 VTAIL ILD ISV VCAS ptat_ref
Visv ISV VDD 0

* LO SOURCE
Vlop SP 0 sin(0 0.2 433e6)
Vlon SN 0 sin(0 -0.2 433e6)
Rlop SP LOP 50
Rlon SN LON 50

* CORE BIAS
Vb VB 0 0.58
Vi IFI 0 {vdd/2}
Vm MODE 0 {vdd}
Rrf RF 0 1k

.save v(G1) v(G2)

.control
* Settle 400 ns, then one 1 us window, which holds whole periods of 433 MHz.
tran 10p 1.4u 0.4u 10p
linearize v(G1) v(G2)
let n = length(time)
let dt = time[1] - time[0]
if n eq 100001 and abs(dt - 10p) lt 1f
else
  echo "core_lo: no uniform 1 us window"
  quit 1
end

* drop the last point, so the sums cover whole periods
let t = time[0,n-2]
let g1 = v(G1)[0,n-2]
let g2 = v(G2)[0,n-2]

* FUNDAMENTAL PER GATE
let w1 = 2*pi*433e6
let c1 = mean(g1*cos(w1*t))
let s1 = mean(g1*sin(w1*t))
let c2 = mean(g2*cos(w1*t))
let s2 = mean(g2*sin(w1*t))
let amp1 = 2000*sqrt(c1*c1 + s1*s1)
let amp2 = 2000*sqrt(c2*c2 + s2*s2)
let lo_amp_mv = amp1
if amp2 lt amp1
  let lo_amp_mv = amp2
end

echo "lo_amp_mv = $&lo_amp_mv"
echo "lo_amp_g1_mv = $&amp1"
echo "lo_amp_g2_mv = $&amp2"
.endc
.end
