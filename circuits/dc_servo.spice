.subckt dc_servo VDD VSS ISV IFI VB MODE

* BIAS REFERENCE
* seven tail units, so each tail carries a seventh of the ISV current. The units are copies of
* one finger, so that the reference and the tails fall in the same bin of the kit.
XMR ISV ISV VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 m=7 mult=7 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SPLIT TAILS
* long and in strong inversion to match, Vdsat about 0.15 V against 0.25 V of room at ss_cold
XTA SA ISV VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTB SB ISV VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* INPUT PAIR
* low-threshold devices in their own wells, which keeps Vsg near 0.6 V at ss_cold
XPA DA IFI SA SA sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XPB VBO VREF SB SB sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* DEGENERATION
* About 5 Mohm sets D near 20 and Gm near 0.37 uS, which keeps the HI-range loop crossover near
* 80 kHz now that the cascode has raised R_IF and the core gain with it. The LO range halves the
* core current and the loop gain, so MODE low shorts the middle half of R_S to double Gm there.
XRS1 SA SA2 VSS sky130_fd_pr__res_high_po W=0.35 L=1250
XRS2 SA2 SMID VSS sky130_fd_pr__res_high_po W=0.35 L=1250
XRS3 SMID SB2 VSS sky130_fd_pr__res_high_po W=0.35 L=1250
XRS4 SB2 SB VSS sky130_fd_pr__res_high_po W=0.35 L=1250
XSWR SA2 MODE SB2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIRROR LOAD
* moderate inversion keeps VB working down to about 0.2 V.
* Two L = 20 um devices in series give the output resistance that one device of the longest bin lacks.
XNA1 DA DA NMA VSS sky130_fd_pr__nfet_01v8 W=10 L=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XNA2 NMA DA VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XNB1 VBO DA NMB VSS sky130_fd_pr__nfet_01v8 W=10 L=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XNB2 NMB DA VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* REFERENCE DIVIDER
* about 1 uA, loaded by the VREF gate alone
XRU VDD VREF VSS sky130_fd_pr__res_high_po W=0.35 L=970
XRD VREF VSS VSS sky130_fd_pr__res_high_po W=0.35 L=970

* SLEW ASSIST
* Off near balance. Once IFI falls below about 0.35 to 0.6 V (LO start, MODE to LO), DET rises, XAS
* sinks 1.5 to 4 uA from the compensation node, several times what the OTA's tail gives, and XAB
* shorts the output filter so that VB follows without lag. With the filter in the path VB lagged by
* 15 to 40 mV when DET fell, which drove IFI toward VDD.
XAP DET ISV VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XAN DET IFI VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 m=4 mult=4 ad=0.725 as=0.725 pd=5.29 ps=5.29
XAS VBO DET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAB VBO DET VB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPENSATION
* 18 plates of 30 um square, the largest the generator draws. C_X hangs on VBO through R_X at
* the loop's crossover, so the two together (41 pF) set the OTA's integrator.
XCC VBO VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=18

* OUTPUT FILTER
* 37.5 kohm into 8.5 pF and the gates behind R_B put a pole near 400 kHz, which cuts the loop gain
* at the IF. Without it the OTA's mirror lag turns the loop's small residue at 1.5 to 2.5 MHz
* into a tilt of 0.1 to 0.2 dB across the IF band. R_X's noise reaches the gates, so a quarter of
* the first 150 kohm, with C_X raised from 1.3 pF to keep the pole, halves it.
XRX VBO VB VSS sky130_fd_pr__res_high_po W=0.35 L=37.5
XCX VB VSS sky130_fd_pr__cap_mim_m3_1 W=29 L=29 m=5

.ends dc_servo
