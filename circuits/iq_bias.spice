.subckt iq_bias VDD VSS VTAIL ILD ISV IBI IBQ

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
* One finger at I_LO into a pfet diode, copied once for each stage. Each stage passes its IB's
* error on about 1.3 times, so the copies get 80 um2 of gate: copies of XMLO's 20 um2 spread by
* 2.65 % (sigma) and left 0.25 dB of gain ratio sigma between two stages.
XMRF PRF VTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMPD PRF PRF VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPI IBI PRF VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPQ IBQ PRF VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends iq_bias
