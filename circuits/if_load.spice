.subckt if_load VDD VSS ILD MODE IFI IF

* PMOS MIRROR
* L = 2 um keeps the sources' output resistance near 1 Mohm, far above R_IF
* 2 um fingers in every device, because the kit's bins change the current per finger with nf
XMPR ILD ILD VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* two equal halves of 6 x I_LD (30 uA each at 27 C)
XMPA IFI ILD VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=2 nf=24 ad=6.96 as=7.54 pd=55 ps=59.5
XMPB HB ILD VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=2 nf=24 ad=6.96 as=7.54 pd=55 ps=59.5

* RANGE SWITCH
* in series with half B, wide so that it drops about 10 mV when on
XMSW IFI MODEB HB VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMIP MODEB MODE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN MODEB MODE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SPLIT LOAD
* R_LU and R_LD of 160 kohm each form 80 kohm at mid-supply and carry no net current into IFI there
XRLU VDD IFI VSS sky130_fd_pr__res_high_po W=0.35 L=172
XRLD IFI VSS VSS sky130_fd_pr__res_high_po W=0.35 L=172

* SHUNT CAPACITOR
* 0.13 pF with the node's own 70 fF puts the first IF pole near 10 MHz
XCS IFI VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8

* IF FILTER
* R_F of 20 kohm carries no DC current, so IF sits at the DC level of IFI
XRF IFI IF VSS sky130_fd_pr__res_high_po W=0.35 L=21.3
* C_F of 0.2 pF and the 0.3 pF load put the second pole near 16 MHz
XCF IF VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10

.ends if_load
