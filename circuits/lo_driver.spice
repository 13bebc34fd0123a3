.subckt lo_driver VDD VSS VTAIL LOP LON LDP LDN

* TAIL
* Fingers of W = 1 um, L = 1 um, the unit of the reference diode in ptat_ref, whose filtered gate
* voltage VTAIL they share. L = 1 um for matching and output resistance, and a short drain on the
* common-source node. Every multi-finger device is written as m copies of one finger, because the
* kit bins a device by its total width while the extracted layout holds one device per finger.
* 33 fingers give 32 x I_LO. The extra finger makes up the channel-length modulation between the
* reference at 0.8 V of drain and the tail at 0.4 V.
XMTAIL SRC VTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 m=33 mult=33 ad=0.145 as=0.145 pd=1.29 ps=1.29

* LIMITING PAIR
* 16 fingers of 1 um switch fully on 0.4 V of differential input and keep the source node small
XMP LDN GP SRC VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 m=16 mult=16 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMN LDP GN SRC VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 m=16 mult=16 ad=0.145 as=0.145 pd=1.29 ps=1.29

* LOADS
* 5 kohm each
XRDP VDD LDP VSS sky130_fd_pr__res_high_po W=1.41 L=20.5
XRDN VDD LDN VSS sky130_fd_pr__res_high_po W=1.41 L=20.5

* INPUT COUPLING
* bottom plates on the pins, 0.5 pF against about 20 fF of pair gate
XCIP GP LOP sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCIN GN LON sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* INPUT BIAS
* 20 kohm puts the coupling corner near 16 MHz
XRGP VBI GP VSS sky130_fd_pr__res_high_po W=0.35 L=19.1
XRGN VBI GN VSS sky130_fd_pr__res_high_po W=0.35 L=19.1

* BIAS REPLICA
* L = 2 um takes about 0.6 of I_LO, to stay inside the block budget
XMCOPY PBIAS VTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMPC VBI PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

* one pair finger, so the bias follows the pair's gate-source voltage
XMREP VBI VBI REPS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* A resistor stands in for the tail's drain voltage. A tail copy fed by a second copy
* of the same current has no defined drain voltage.
* 140 kohm at 3 uA puts the pair sources near 0.4 V, twice the tail's saturation voltage
XRS REPS VSS VSS sky130_fd_pr__res_high_po W=0.35 L=140

.ends lo_driver
