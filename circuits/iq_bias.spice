.subckt iq_bias VSS VTAIL ILD ISV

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

.ends iq_bias
