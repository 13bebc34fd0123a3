.subckt dc_servo VDD VSS ISV IFI VB

* BIAS REFERENCE
* seven tail units in one device, so each tail carries a seventh of the ISV current
XMR ISV ISV VDD VDD sky130_fd_pr__pfet_01v8 W=35 L=20 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32

* SPLIT TAILS
* long and in strong inversion to match, Vdsat about 0.15 V against 0.25 V of room at ss_cold
XTA SA ISV VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTB SB ISV VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* INPUT PAIR
* low-threshold devices in their own wells, which keeps Vsg near 0.6 V at ss_cold
XPA DA IFI SA SA sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XPB VB VREF SB SB sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* DEGENERATION
* about 2.5 Mohm sets D near 10 and Gm near 0.7 uS
XRS1 SA SMID VSS sky130_fd_pr__res_high_po W=0.35 L=1250
XRS2 SMID SB VSS sky130_fd_pr__res_high_po W=0.35 L=1250

* MIRROR LOAD
* moderate inversion keeps VB working down to about 0.2 V.
* Two L = 20 um devices in series give the output resistance that one device of the longest bin lacks.
XNA1 DA DA NMA VSS sky130_fd_pr__nfet_01v8 W=10 L=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XNA2 NMA DA VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XNB1 VB DA NMB VSS sky130_fd_pr__nfet_01v8 W=10 L=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XNB2 NMB DA VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* REFERENCE DIVIDER
* about 1 uA, loaded by the VREF gate alone
XRU VDD VREF VSS sky130_fd_pr__res_high_po W=0.35 L=970
XRD VREF VSS VSS sky130_fd_pr__res_high_po W=0.35 L=970

* COMPENSATION
* 22 plates of 30 um square, the largest the generator draws
XCC VB VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=22

.ends dc_servo
