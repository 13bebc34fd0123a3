model bench bias: the drawn core with its driver, load and servo input, VB and IFI held

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/menhalflo_mixer.spice

* SUPPLY AND RANGE
Vdd VDD 0 {vdd}
Vmode MODE 0 {$HI*vdd}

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
Vb VB 0 0
Vmid MID 0 {vdd/2}
Vifi IFI MID DC 0 SIN(0 0 2e6)

.save v(g1) v(g2) v(if) v(ifi) v(tk) i(vifi) v(ldp) v(ldn)

.control
set num_threads=1

* LOAD CURRENT WITH THE CORE OFF
op
let itot = i(vifi)
let tk = v(tk)
let vt = 1.380649e-23 * tk / 1.602176634e-19
set itot = "$&itot"
set vt = "$&vt"
echo "itot = $&itot"
echo "vt = $&vt"

* BIAS FOR I_TOT WITHOUT THE LO
dc vb 0.1 1.0 2m
let core = $itot - i(vifi)
meas dc vb_dc when core = $itot
set vb_dc = "$&vb_dc"
let g_core = deriv(core)
meas dc g_off find g_core at = $vb_dc
set g_off = "$&g_off"
let vb_low = vb_dc - 0.10
let vb_high = vb_dc - 0.04
set vb_low = "$&vb_low"
set vb_high = "$&vb_high"

* BIAS FOR I_TOT WITH THE LO RUNNING
* Two biases 60 mV apart put VB within a few millivolts of I_tot. The mean currents come
* from 100 ps steps, which read about 1 % low against 25 ps at both biases alike.
alter vb dc = $vb_low
tran 25p 0.5u 0.2u 100p
meas tran low avg i(vifi) from = 0.2u to = 0.5u
let low = $itot - low
set low = "$&low"
alter vb dc = $vb_high
tran 25p 0.5u 0.2u 100p
meas tran high avg i(vifi) from = 0.2u to = 0.5u
let high = $itot - high
let vb_near = $vb_low + 0.06 * ln($itot / $low) / ln(high / $low)
set vb_near = "$&vb_near"

* LARGE-SIGNAL SLOPE AT I_TOT
* n = I_tot / (V_T dI_mean / dVB), from 5 mV either side of that bias. The bias that gives I_tot
* at the mixer bench's 100 ps step starts the whole mixer, with the driver outputs at their
* mean with the LO running, so that C_LO starts charged.
let vb_minus = $vb_near - 0.005
let vb_plus = $vb_near + 0.005
set vb_minus = "$&vb_minus"
set vb_plus = "$&vb_plus"
alter vb dc = $vb_minus
tran 25p 0.5u 0.2u 100p
meas tran minus avg i(vifi) from = 0.2u to = 0.5u
meas tran ldp_minus avg v(ldp) from = 0.2u to = 0.5u
meas tran ldn_minus avg v(ldn) from = 0.2u to = 0.5u
let minus = $itot - minus
set minus = "$&minus"
set ldp_minus = "$&ldp_minus"
set ldn_minus = "$&ldn_minus"
alter vb dc = $vb_plus
tran 25p 0.5u 0.2u 100p
meas tran plus avg i(vifi) from = 0.2u to = 0.5u
meas tran ldp_plus avg v(ldp) from = 0.2u to = 0.5u
meas tran ldn_plus avg v(ldn) from = 0.2u to = 0.5u
let plus = $itot - plus
let n_slope = 0.01 / ($vt * ln(plus / $minus))
let vb_start = $vb_near + n_slope * $vt * ln($itot / sqrt(plus * $minus))
let ldp_mean = ($ldp_minus + ldp_plus) / 2
let ldn_mean = ($ldn_minus + ldn_plus) / 2
set vb_start = "$&vb_start"
echo "vb_dc = $vb_dc"
echo "g_off = $g_off"
echo "vb_near = $vb_near"
echo "i_minus = $minus"
echo "i_plus = $&plus"
echo "n_slope = $&n_slope"
echo "vb_start = $&vb_start"
echo "ldp_mean = $&ldp_mean"
echo "ldn_mean = $&ldn_mean"
.endc
.end
