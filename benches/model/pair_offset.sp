model bench pair offset: the drawn core's two devices driven one at a time, LO off

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/menhalflo_mixer.spice

* SUPPLY AND RANGE
Vdd VDD 0 {vdd}
Vmode MODE 0 {vdd}

* QUIET INPUTS
Rlop LOP 0 50
Rlon LON 0 50
Rrf RF 0 1k

* BLOCKS
Xref VDD 0 VTAIL ILD ISV VCAS ptat_ref
Xmix VDD 0 LOP LON RF MODE IF VTAIL ILD VCAS VB IFI LDP LDN G1 G2 mixer_core
Xwires 0 RF IFI IF VB LOP LON wire_loads

* GATES DRIVEN DIRECTLY
* R_B then carries the difference between VB and each gate, which does not reach IFI.
Vb VB 0 0
Vg1 G1 0 0
Vg2 G2 0 0
Vmid MID 0 {vdd/2}
Vifi IFI MID 0

.control
set num_threads=1

* LOAD CURRENT WITH BOTH DEVICES OFF
op
let itot = i(vifi)
set itot = "$&itot"

* EACH DEVICE ALONE AT HALF THE HELD CURRENT
dc vg1 0.1 1.0 2m
let single = $itot - i(vifi)
let half = $itot / 2
meas dc vg_half when single = half
set vg_half = "$&vg_half"
alter vg1 dc = $vg_half
op
let i1 = $itot - i(vifi)
set i1 = "$&i1"
alter vg1 dc = $vg_half + 0.005
op
let i1_up = $itot - i(vifi)
set i1_up = "$&i1_up"
alter vg1 dc = 0
alter vg2 dc = $vg_half
op
let i2 = $itot - i(vifi)

* THRESHOLD OF DEVICE 2 LESS THAT OF DEVICE 1
let slope = ln($i1_up / $i1) / 0.005
let dvt = ln($i1 / i2) / slope
echo "vg_half = $vg_half"
echo "pair_slope = $&slope"
echo "dvt = $&dvt"
.endc
.end
