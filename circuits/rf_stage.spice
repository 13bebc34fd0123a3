.subckt rf_stage VDD VSS RF VG VC OUT

* INPUT COUPLING
* 0.81 pF against about 11 fF of gate loses 0.3 dB. 20 kohm puts the coupling corner near 10 MHz.
XCIN G RF sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XRG VG G VSS sky130_fd_pr__res_high_po W=0.35 L=19.1

* INPUT DEVICE
* 2.4 um2 of gate, kept small for the 1 kohm source. Four fingers of 4 um, so that the
* bias replica in iq_bias is the same device.
XM1 D1 G S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.29 ps=4.29

* CASCODE
* Low threshold, so that the cascode gate and the bias input sit 0.1 V lower than with nfet_01v8.
* The pfet copy that feeds the bias replica then keeps 0.11 V over its saturation voltage at
* slown_fastp_hot, where it had none.
XM2 X VC D1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.29 ps=4.29

* DEGENERATION
* 4.7 kohm drops about 0.38 V at tt, so a threshold offset of M1 moves the current by
* dVth / 0.44 V. 2.9 pF holds the source at 63 ohm at 868 MHz.
XRS S VSS VSS sky130_fd_pr__res_high_po W=2.85 L=40
XCS S VSS sky130_fd_pr__cap_mim_m3_1 W=38 L=38

* LOAD
* 4 kohm. At 868 MHz the output node's capacitance, mostly the core's two C_RF, sets the gain.
XRL VDD X VSS sky130_fd_pr__res_high_po W=2.85 L=34

* IF SHUNT
* 0.81 pF into 12.9 kohm puts the corner near 15 MHz: -17.6 dB at 2 MHz for 1.2 dB at 868 MHz.
* 2 pF with 5 kohm lost 1 dB more, in the bottom plate that it hangs on the output node.
XCHP OUT X sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* PARASITIC ESTIMATES
* until the stage is drawn: C_HP's bottom plate (0.04 fF/um2) with the wire on X, and the gate wire
CXB X VSS 21f
CGW G VSS 3f
XRHP OUT VSS VSS sky130_fd_pr__res_high_po W=1.41 L=55

* BIAS
* VG and the cascode gate VC come from the replica in iq_bias, which both stages share, so that
* the replica's own mismatch moves both stages alike. VG less M1's gate-source voltage across R_S
* sets the current near 16 times the replica's 5 uA. Each stage holds both nodes at the RF.
* 1 pF holds the cascode gate, 0.52 pF takes the replica's noise off the gate at 868 MHz.
XCVC VC VSS sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCVG VG VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16

.ends rf_stage
