.subckt if_load VDD VSS ILD MODE IFI IF

* PMOS MIRROR
* 2 um fingers at L = 2 um in every device, written as m copies with the mult that the kit's
* mismatch needs, so that reference and halves share one threshold shift with the extracted
* fingers. L = 2 um keeps the output resistance of the halves well above R_IF.
XMPR ILD ILD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 m=8 mult=8 ad=0.29 as=0.315 pd=2.29 ps=2.48
* two equal halves of 2 x I_LD (40 uA each at 27 C)
XMPA IFI PG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 m=16 mult=16 ad=0.29 as=0.315 pd=2.29 ps=2.48
XMPB HB PG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 m=16 mult=16 ad=0.29 as=0.315 pd=2.29 ps=2.48

* GATE FILTER
* 1 Mohm into about 8 pF puts the corner near 20 kHz, so that the reference's noise and the
* resistor's own stay out of the IF band. The pfet gate capacitor is referred to VDD, the halves'
* source, and sits at their source-gate voltage. It also holds PG against the halves' drain-gate
* coupling from IFI, which the diode alone had to absorb.
XRFL ILD PG VSS sky130_fd_pr__res_high_po W=0.35 L=1000
XCFL VDD PG VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=5 nf=1 m=24 mult=24 ad=2.9 as=2.9 pd=20.58 ps=20.58

* RANGE SWITCH
* in series with half B
XMSW IFI MODEB HB VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 m=4 mult=4 ad=0.29 as=0.435 pd=2.29 ps=3.44
XMIP MODEB MODE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN MODEB MODE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SPLIT LOAD
* R_LU and R_LD form a mid-supply source and carry no net current into IFI there. 94 kohm each
* at tt keeps R_IF low enough that the 0.3 pF load and the node's own capacitance leave the
* first IF pole near 7 MHz.
XRLU VDD IFI VSS sky130_fd_pr__res_high_po W=0.35 L=94
XRLD IFI VSS VSS sky130_fd_pr__res_high_po W=0.35 L=94

* IF FILTER
* R_F (9.4 kohm at tt) carries no DC current, so IF sits at the DC level of IFI. With the 0.3 pF
* load it takes about 17 dB off the 433 MHz residue and adds under 3 ns to the IF time constant.
XRF IFI IF VSS sky130_fd_pr__res_high_po W=0.35 L=8.5

.ends if_load
