rf_stage pairs on one RF source: gain ratio and phase difference between stages at 868 MHz, LO off

.include circuits/rf_stage.spice
.include circuits/menhalflo_mixer.spice

* SUPPLIES
Vdd VDD 0 {vdd}
Vdda VDDA 0 {vdd}
Vddb VDDB 0 {vdd}
Vddc VDDC 0 {vdd}
Vddd VDDD 0 {vdd}

* STAGE BIAS
* Stages A and B take ideal PTAT currents, so that their spread is the stages' own. Stages C and D
* take copies of ptat_ref's XMLO, both on the reference of mixer A as one reference would feed both
* channels, so that their spread adds the copies' mismatch.
Bia VDD IBA I=5u*(temper+273.15)/300.15
Bib VDD IBB I=5u*(temper+273.15)/300.15
Vibc VDD VDDIBC 0
Vibd VDD VDDIBD 0
XMIBC IBC XDUA.XREF.N2 VDDIBC VDDIBC sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16
XMIBD IBD XDUA.XREF.N2 VDDIBD VDDIBD sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16

* RF FROM 1 KOHM INTO EVERY STAGE
Vrf RFOPEN 0 DC 0 AC 1
Rrf RFOPEN RF 1k
Xsta VDDA 0 RF IBA OUTA rf_stage
Xstb VDDB 0 RF IBB OUTB rf_stage
Xstc VDDC 0 RF IBC OUTC rf_stage
Xstd VDDD 0 RF IBD OUTD rf_stage

* WIRE LOADS AND BOTTOM PLATES
* as in the rf_stage bench, on every stage
Crf RF 0 {4 * 16f + 5f}
Cxa XSTA.X 0 21f
Cxb XSTB.X 0 21f
Cxc XSTC.X 0 21f
Cxd XSTD.X 0 21f
Cga XSTA.G 0 3f
Cgb XSTB.G 0 3f
Cgc XSTC.G 0 3f
Cgd XSTD.G 0 3f
Couta OUTA 0 10f
Coutb OUTB 0 10f
Coutc OUTC 0 10f
Coutd OUTD 0 10f

* ONE SINGLE MIXER ON EACH STAGE, LO OFF
Vlop LOP 0 DC 0
Vlon LON 0 DC 0
Vmode MODE 0 {vdd}
Xdua VDD 0 OUTA LOP LON MODE IFA menhalflo_mixer
Xdub VDD 0 OUTB LOP LON MODE IFB menhalflo_mixer
Xduc VDD 0 OUTC LOP LON MODE IFC menhalflo_mixer
Xdud VDD 0 OUTD LOP LON MODE IFD menhalflo_mixer
Cloada IFA 0 0.3p
Cloadb IFB 0 0.3p
Cloadc IFC 0 0.3p
Cloadd IFD 0 0.3p

.save v(outa) v(outb) v(outc) v(outd) i(vdda) i(vddb) i(vddc) i(vddd) i(vibc) i(vibd)

.control
* STAGE CURRENTS
tran 0.5n 200n
meas tran ia avg i(vdda) from = 100n to = 200n
meas tran ib avg i(vddb) from = 100n to = 200n
meas tran ic avg i(vddc) from = 100n to = 200n
meas tran id avg i(vddd) from = 100n to = 200n
meas tran ibc avg i(vibc) from = 100n to = 200n
meas tran ibd avg i(vibd) from = 100n to = 200n
let current_ratio_pct = 100 * (ib / ia - 1)
let copy_ratio_pct = 100 * (ibd / ibc - 1)
let copied_current_ratio_pct = 100 * (id / ic - 1)
echo "current_ratio_pct = $&current_ratio_pct"
echo "copy_ratio_pct = $&copy_ratio_pct"
echo "copied_current_ratio_pct = $&copied_current_ratio_pct"

* B AGAINST A, D AGAINST C
ac lin 1 868e6 868e6
let ratio = v(outb) / v(outa)
let gain_ratio_db = db(ratio)
let phase_diff_deg = 180 / pi * ph(ratio)
let copied_ratio = v(outd) / v(outc)
let copied_gain_ratio_db = db(copied_ratio)
let copied_phase_diff_deg = 180 / pi * ph(copied_ratio)
echo "gain_ratio_db = $&gain_ratio_db"
echo "phase_diff_deg = $&phase_diff_deg"
echo "copied_gain_ratio_db = $&copied_gain_ratio_db"
echo "copied_phase_diff_deg = $&copied_phase_diff_deg"
.endc
.end
