.subckt shm_core VSS LDP LDN RF VB VCAS IFI G1 G2

* MIXING PAIR
* W = 30 um sits at the gain maximum: wider lowers the crest inversion but loses more in LO swing and k_RF
XM1 SUM G1 VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=6 ad=4.35 as=5.8 pd=31.7 ps=42.3
XM2 SUM G2 VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=6 ad=4.35 as=5.8 pd=31.7 ps=42.3

* CASCODE
* wide enough to keep its gate-source voltage low, so the pair keeps about 0.25 V of drain voltage
XM3 IFI VCAS SUM VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7

* LO COUPLING
* top plate at the gate, so the bottom-plate load falls on the driver
XCLO1 G1 LDP sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XCLO2 G2 LDN sky130_fd_pr__cap_mim_m3_1 W=14 L=14

* RF COUPLING
XCRF1 G1 RF sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCRF2 G2 RF sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* GATE BIAS
* 120 kohm is over twenty times the gate-node impedance at 433 MHz
XRB1 VB G1 VSS sky130_fd_pr__res_high_po W=0.35 L=129
XRB2 VB G2 VSS sky130_fd_pr__res_high_po W=0.35 L=129

.ends shm_core
