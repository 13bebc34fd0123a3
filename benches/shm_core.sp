shm_core block bench, HI range: g_mix, k_RF, crest inversion, R_IF and the large-signal slope

.include circuits/lo_driver.spice
.include circuits/shm_core.spice
.include circuits/if_load.spice
.include circuits/menhalflo_mixer.spice

Vdd VDD 0 {vdd}

* TEMPERATURE PROBE
Btk TK 0 V=temper+273.15
Rtk TK 0 1g

* BIAS AND LO DRIVE
Xref VDD 0 VTAIL ILD ISV VCAS ptat_ref
XMsv ISV ISV VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 m=7 mult=7 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vlop LOPOPEN 0 SIN(0 0.2 433e6)
Vlon LONOPEN 0 SIN(0 -0.2 433e6)
Rlop LOPOPEN LOP 50
Rlon LONOPEN LON 50
Xdriver VDD 0 VTAIL LOP LON LDP LDN lo_driver

* RF FROM 1 KOHM
Vrf RFOPEN 0 SIN(0 1m 868e6)
Rrf RFOPEN RF 1k

* CORE WITH ITS IF NODE HELD AT MID-SUPPLY
* The load sits on a node of its own, so that the core and PMOS currents read apart.
Vbias VB 0 0.55
Xcore 0 LDP LDN RF VB VCAS IFC G1 G2 shm_core
Vcore IFX 0 {vdd/2}
Vprobe IFC IFX DC 0 SIN(0 0 2e6)
Xload VDD 0 ILD VDD IFL IF if_load
Vload IFL 0 {vdd/2}
Cload IF 0 0.3p
Xwires 0 RF IFC IF VB LOP LON wire_loads

* CORE WIRING
* The schematic blocks have no wiring of their own: the gate and driver nets carry estimates,
* and the coupling capacitors' bottom plates (metal3 over field) sit on LDP, LDN and RF.
Cg1 G1 0 20f
Cg2 G2 0 20f
Cwp LDP 0 23f
Cwn LDN 0 23f
Crf RF 0 9f
Clop LOP 0 5f
Clon LON 0 5f

.save v(g1) v(g2) v(tk) i(vcore) i(vload) v(xload.hb) v(ifl)

.control
* Peak amplitude of one tone over whole periods of the window
define tone(wave, hz, at) 2 * sqrt(mean(wave * cos(2 * pi * hz * at))^2 + mean(wave * sin(2 * pi * hz * at))^2)

* R_IF WITHOUT THE LO
op
let half_ratio = @m.xload.xmpa.msky130_fd_pr__pfet_01v8[id] / @m.xload.xmpr.msky130_fd_pr__pfet_01v8[id]
echo "half_ratio = $&half_ratio"
let switch_drop_mv = 1e3 * (v(xload.hb) - v(ifl))
echo "switch_drop_mv = $&switch_drop_mv"
let tk = v(tk)
set kelvin = "$&tk"
let itot = i(vload)
set itot = "$&itot"
alter @vcore[acmag] = 1
alter @vload[acmag] = 1
ac lin 1 100k 100k
let r_if = 1 / real(-i(vcore) - i(vload))
let g_core_dc = real(-i(vcore))
set r_if = "$&r_if"
set g_core_dc = "$&g_core_dc"
alter @vcore[acmag] = 0
alter @vload[acmag] = 0

* SPECIFIC CURRENT OF THE PAIR
* I_spec is where gm nV_T / I has fallen to 1 / (0.5 + sqrt(1.25)) = 0.618 (EKV at IC = 1).
dc vbias 0.2 0.9 2m
let icore = -i(vcore)
let gm_over_i = deriv(ln(icore))
let ratio = gm_over_i / maximum(gm_over_i)
meas dc vspec when ratio = 0.618 fall = 1
meas dc ispec_pair find icore at = vspec
set ispec = "$&ispec_pair"
meas dc vb_dc when icore = $itot
let vb_low = vb_dc - 0.10
let vb_high = vb_dc - 0.04
set vb_low = "$&vb_low"
set vb_high = "$&vb_high"

* LARGE-SIGNAL SLOPE WITH THE LO RUNNING
* Two settings of VB below the LO-off bias for I_tot give n = dVB / (V_T d ln I_mean),
* and a third lands on I_tot.
let vt = 1.380649e-23 * $kelvin / 1.602176634e-19
set vt = "$&vt"
alter vbias dc = $vb_low
tran 25p 1.2u 0.2u 25p
meas tran low avg i(vcore) from = 0.2u to = 1.2u
let low = abs(low)
set low = "$&low"
alter vbias dc = $vb_high
tran 25p 1.2u 0.2u 25p
meas tran high avg i(vcore) from = 0.2u to = 1.2u
let n_slope = 0.06 / ($vt * ln(abs(high) / $low))
let vb_tot = $vb_low + n_slope * $vt * ln($itot / $low)
set n_slope = "$&n_slope"
set vb_tot = "$&vb_tot"

* G_MIX AT I_TOT
alter vbias dc = $vb_tot
tran 25p 1.2u 0.2u 25p
linearize v(g1) i(vcore)
let count = length(time)
let t = time[0, count - 2] - time[0]
let core = -i(vcore)[0, count - 2]
let gate = v(g1)[0, count - 2]
let i_if = tone(core, 2e6, t)
let v_rf = tone(gate, 868e6, t)
let v_lo = tone(gate, 433e6, t)
let g_mix_ms = 1e3 * i_if / v_rf
let k_rf = v_rf / 1m
let i_mean_ua = 1e6 * mean(core)
let itot_ua = 1e6 * $itot
let crest_ic = maximum(core) / ($ispec / 2)
let r_if_kohm = $r_if / 1e3
let x_lo = v_lo / ($n_slope * $vt)
let lo_gate_mv = 1e3 * v_lo

echo "g_mix_ms = $&g_mix_ms"
echo "k_rf = $&k_rf"
echo "crest_ic = $&crest_ic"
echo "r_if_kohm = $&r_if_kohm"
echo "n_slope = $n_slope"
echo "vb_tot_v = $vb_tot"
echo "itot_ua = $&itot_ua"
echo "i_mean_ua = $&i_mean_ua"
echo "lo_gate_mv = $&lo_gate_mv"
echo "x_lo = $&x_lo"

* CORE OUTPUT CONDUCTANCE WITH THE LO RUNNING
* A 10 mV tone at 2 MHz on IFI with the RF off. The load's share of R_IF does not depend on the LO.
alter @vrf[sin] = [ 0 0 868e6 ]
alter @vprobe[sin] = [ 0 10m 2e6 ]
tran 25p 1.2u 0.2u 25p
linearize i(vcore)
let count = length(time)
let t = time[0, count - 2] - time[0]
let core = -i(vcore)[0, count - 2]
let g_core = tone(core, 2e6, t) / 10m
let r_if_lo_kohm = 1 / (1 / $r_if + g_core - $g_core_dc) / 1e3
echo "r_if_lo_kohm = $&r_if_lo_kohm"
.endc
.end
