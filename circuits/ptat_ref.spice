.subckt ptat_ref VDD VSS VTAIL ILD ISV VCAS

* BETA MULTIPLIER
* K = 8, unit device near an inversion coefficient of 0.3 at 5 uA
XM1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XM2 N2 N1 SR VSS sky130_fd_pr__nfet_01v8 W=160 L=1 nf=32 ad=23.2 as=24.65 pd=89.28 ps=94.86
* R_REF = 14.6 kohm for 5 uA at 27 C. The kit's body effect does not cancel the
* subthreshold slope, so I_REF = 1.37 V_T ln 8 / R_REF here, not V_T ln 8 / R_REF.
XRREF SR VSS VSS sky130_fd_pr__res_high_po W=0.69 L=29.9
* L = 2 for matching, wide for a low saturation voltage at ss_cold
XM3 N1 N2 VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16
XM4 N2 N2 VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16

* START-UP
* While N1 is low, MS3 lifts KICK and MS1 pulls current through the mirror.
* Once N1 rises, MS2 pulls KICK down and MS3 (gate also on N1) falls to about 0.1 uA.
XMS1 N2 KICK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMS2 KICK N1 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
XMS3 KICK N1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.0 ps=1.0

* OUTPUTS
XMLO ILO N2 VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16
* ILD carries 4 x I_REF so that the IF load's reference diode is a low impedance at the IF
XMLD ILD N1 VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=1 nf=16 ad=11.6 as=13.05 pd=44.6 ps=50.2
XMSV ISV N1 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16

* LO TAIL REFERENCE
* One finger of the driver's tail (W = 1 um, L = 1 um) at I_LO, shared by every driver tail so that
* the tails' ratio holds whatever this device's own threshold
XMREF ILO ILO VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL GATE FILTER
* 1 Mohm into about 8 pF puts the corner near 20 kHz, so that neither the reference's noise nor
* the resistor's own reaches the 2 MHz IF. The nfet gate capacitor sits at the tail's gate-source
* voltage, in inversion at every corner.
XRFT ILO VTAIL VSS sky130_fd_pr__res_high_po W=0.35 L=1000
XCFT VSS VTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=5 nf=1 m=22 mult=22 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CASCODE BIAS
* a copy of XM4 in the same bin, 5 uA
XMVP VCD N2 VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16
* 5 uA/um, between the cascode's 8 uA/um in HI and 4 uA/um in LO
XMVR VCD VCD SV VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
* about 71 kohm, 0.36 V at 5 uA
XRVC SV VSS VSS sky130_fd_pr__res_high_po W=0.69 L=150

* CASCODE GATE FILTER
* as the tail's, on VCAS near 1.15 V. The 1 pF MIM capacitor holds the gate against the cascode's
* own Cgs at 433 and 866 MHz, where the long gate capacitor's channel does not.
XRFC VCD VCAS VSS sky130_fd_pr__res_high_po W=0.35 L=1000
XCFC VSS VCAS VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=5 nf=1 m=22 mult=22 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCVC VCAS VSS sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

.ends ptat_ref
