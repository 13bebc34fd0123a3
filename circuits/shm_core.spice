.subckt shm_core VSS LDP LDN RF VB VCAS IFI G1 G2

* MIXING PAIR
* W = 30 um sits at the gain maximum: wider lowers the crest inversion but loses more in LO swing and k_RF
XM1 SUM G1 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 m=6 mult=6 ad=0.725 as=0.967 pd=5.29 ps=7.05
XM2 SUM G2 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 m=6 mult=6 ad=0.725 as=0.967 pd=5.29 ps=7.05

* CASCODE
* 10 um puts little drain capacitance on IFI. L = 0.35 um cuts the cascode's own output
* conductance fivefold against L = 0.15 um, which at ff_hot had held R_IF near 30 kohm.
XM3 IFI VCAS SUM VSS sky130_fd_pr__nfet_01v8 W=5 L=0.35 nf=1 m=2 mult=2 ad=0.725 as=1.09 pd=5.29 ps=7.9

* LO COUPLING
* top plate at the gate, so the bottom-plate load falls on the driver
XCLO1 G1 LDP sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XCLO2 G2 LDN sky130_fd_pr__cap_mim_m3_1 W=14 L=14

* RF COUPLING
XCRF1 G1 RF sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCRF2 G2 RF sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* GATE BIAS
* About 17.5 kohm. Its thermal noise at the gates is the largest left once the bias is filtered.
* Half of the first 35 kohm costs 0.5 dB of gain in LO swing and k_RF, and a quarter cost 1.5 dB
* for about the same noise against the gain (tt, schematic).
XRB1 VB G1 VSS sky130_fd_pr__res_high_po W=0.35 L=17.5
XRB2 VB G2 VSS sky130_fd_pr__res_high_po W=0.35 L=17.5

.ends shm_core
