.subckt amp VDD VSS BIAS IN OUT
XMT SRC BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 m=4 mult=4
XMA OUT IN SRC VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 m=2 mult=2
XRL VDD OUT VSS sky130_fd_pr__res_high_po W=0.35 L=20
XCC IN OUT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends amp

.subckt bias VDD VSS BIAS
XMP BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=2
+ ad=0.58 as=1.16
XRB BIAS VSS VSS sky130_fd_pr__res_high_po W=0.35 L=50
.ends bias
