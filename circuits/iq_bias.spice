.subckt iq_bias VDD VSS VTAIL ILD ISV VG VC

* SECOND CHANNEL'S BIAS
* Copies of the LO tail's finger on the filtered VTAIL, so that ptat_ref keeps the single mixer's
* outputs and the quadrature version alone carries these currents.

* LOAD REFERENCE
* four fingers at I_LO, the 20 uA of ptat_ref's own ILD output, into the load reference diodes
* that both channels share
XMLD ILD VTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 m=4 mult=4 ad=0.145 as=0.145 pd=1.29 ps=1.29

* SERVO BIAS
* two fingers in series give about half of I_LO, the 2.5 uA of ptat_ref's ISV output
XMSV1 ISV VTAIL SV VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMSV2 SV VTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29

* RF STAGE BIAS
* One finger at I_LO into a pfet diode, copied once into a replica of the stages' input device.
* Both stages take VG and their cascode gate VC from it, so that neither the copy's mismatch nor
* the replica's reaches the ratio of the channels: two replicas, each on its own copy, left the
* stages 2.4 % of current apart (sigma), and their RF gain ratio 0.16 dB.
XMRF PRF VTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMPD PRF PRF VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPB VC PRF VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* REPLICA
* IB flows through R_C (16.9 kohm) into XMR, the stages' M1, with R_SR (107 kohm) in its source, so
* that V_G less Vgs(M1) across each stage's R_S sets about 16 x IB there. R_C lifts the cascode gate
* VC above V_G. Power-down must pull VG and VC to VSS with the copy off; opening R_SR alone would
* lift VG to VDD and turn the stages fully on.
XRC VC VG VSS sky130_fd_pr__res_high_po W=0.35 L=16
XMR VG VG SR VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.29 ps=4.29
XRSR SR VSS VSS sky130_fd_pr__res_high_po W=0.69 L=226

.ends iq_bias
