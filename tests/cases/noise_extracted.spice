* core, extracted
.subckt core VDD VSS BIAS IN OUT
X0 VSS BIAS xamp_src VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=3 mult=3
X1 xamp_src BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=1 mult=1
X2 OUT IN xamp_src VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2
X3 OUT VDD VSS sky130_fd_pr__res_high_po_0p35 l=20.1
X4 BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 mult=2
X5 VSS BIAS VSS sky130_fd_pr__res_high_po_0p35 l=50
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 mult=1
X7 IN OUT sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X9 OUT IN xamp_src VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 m=1 mult=1
Cw0 IN VSS 1.2e-15
.ends core
