rf_stage block bench: bias, forward gain into the single mixer, reverse isolation and supply ripple, LO off

.include circuits/menhalflo_mixer.spice

* SUPPLIES
* The stage has a supply of its own, so that its current reads apart from the mixer's.
Vdd VDD 0 {vdd}
Vdds VDDS 0 {vdd}

* STAGE BIAS
* iq_bias on the mixer's own VTAIL, fed through an ammeter from VDD, so that the stage's supply
* ripple alone leaves its bias still. Its load and servo outputs go to VDD.
Vib VDD VDDIB 0
Xbias VDDIB 0 XDUT.VTAIL VDD VDD VG VC iq_bias

* RF FROM 1 KOHM
Vrf RFOPEN 0 DC 0
Rrf RFOPEN RF 1k
Xstage VDDS 0 RF VG VC OUT rf_stage

* WIRE LOADS AND BOTTOM PLATES
* Estimates until the stage is drawn: 0.04 fF/um2 under C_IN's bottom plate on the pin, and the
* wires to the pin and the core. The stage carries its own estimates for X and the gate.
Crf RF 0 21f
Cout OUT 0 10f

* REVERSE INJECTION
Iout 0 OUT DC 0
Igate 0 XDUT.G1 DC 0

* SINGLE MIXER AS THE LOAD, LO OFF
Vlop LOP 0 DC 0
Vlon LON 0 DC 0
Vmode MODE 0 {vdd}
Xdut VDD 0 OUT LOP LON MODE IF menhalflo_mixer
Cload IF 0 0.3p

.save v(rf) v(out) v(xdut.g1) v(xstage.x) v(xstage.s) v(xstage.d1) v(vc) v(vg) v(vddib) i(vdds) @m.xbias.xmpb.msky130_fd_pr__pfet_01v8[id]

.control
* STAGE CURRENT AND BIAS
* The replica's current IB, which iq_bias shares between two stages, and its pfet copy's
* source-drain voltage, which must stay above its 0.12 to 0.20 V of saturation
tran 0.5n 200n
meas tran istage avg i(vdds) from = 100n to = 200n
meas tran ibias avg @m.xbias.xmpb.msky130_fd_pr__pfet_01v8[id] from = 100n to = 200n
let idd_ua = -1e6 * istage
let ib_ua = 1e6 * ibias
echo "ib_ua = $&ib_ua"
echo "idd_ua = $&idd_ua"
let x_v = v(xstage.x)[length(time) - 1]
let s_v = v(xstage.s)[length(time) - 1]
let d1_v = v(xstage.d1)[length(time) - 1]
let ib_v = v(vc)[length(time) - 1]
let vg_v = v(vg)[length(time) - 1]
let ib_headroom_v = v(vddib)[length(time) - 1] - ib_v
echo "x_v = $&x_v"
echo "s_v = $&s_v"
echo "d1_v = $&d1_v"
echo "ib_v = $&ib_v"
echo "vg_v = $&vg_v"
echo "ib_headroom_v = $&ib_headroom_v"

* FORWARD GAIN FROM THE OPEN-CIRCUIT RF SOURCE
alter @vrf[acmag] = 1
ac lin 1 868e6 868e6
let gain_db = db(v(out))
let phase_deg = 180 / pi * ph(v(out))
let gate_gain_db = db(v(xdut.g1))
let gate_phase_deg = 180 / pi * ph(v(xdut.g1))
echo "gain_db = $&gain_db"
echo "phase_deg = $&phase_deg"
echo "gate_gain_db = $&gate_gain_db"
echo "gate_phase_deg = $&gate_phase_deg"
alter @vrf[acmag] = 0

* REVERSE ISOLATION AT 2LO
alter @iout[acmag] = 1
ac lin 1 866e6 866e6
let isolation_out_db = -db(v(rf) / v(out))
echo "isolation_out_db = $&isolation_out_db"
alter @iout[acmag] = 0
alter @igate[acmag] = 1
ac lin 1 866e6 866e6
let isolation_gate_db = -db(v(rf) / v(xdut.g1))
echo "isolation_gate_db = $&isolation_gate_db"
alter @igate[acmag] = 0

* SUPPLY RIPPLE AT THE IF
alter @vdd[acmag] = 1
alter @vdds[acmag] = 1
ac lin 1 2e6 2e6
let supply_out_db = db(v(out))
let supply_gate_db = db(v(xdut.g1))
echo "supply_out_db = $&supply_out_db"
echo "supply_gate_db = $&supply_gate_db"
alter @vdd[acmag] = 0
ac lin 1 2e6 2e6
let supply_gate_stage_db = db(v(xdut.g1))
echo "supply_gate_stage_db = $&supply_gate_stage_db"
.endc
.end
