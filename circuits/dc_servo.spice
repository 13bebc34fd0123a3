.subckt dc_servo VDD VSS ISV IFI VB MODE

* BIAS REFERENCE
* seven units, so each tail carries about a seventh of the ISV current. The tails, the comparator's
* tail and the timer's source are built of the same finger, so that they fall in the same bin of the kit.
XMR ISV ISV VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 m=7 mult=7 ad=1.45 as=1.45 pd=10.58 ps=10.58

* INPUT FILTER
* 2 Mohm into the input gate puts a pole near 1.5 MHz. Above about 1 MHz the degeneration's own
* capacitance lets the IF swing reach the pair's gate-source voltage, and the exponential pair
* rectified it: 0.37 V of IF at 2 MHz moved the OTA's mean output by 8 nA at ss_cold, which
* shifted the IF DC by -10 mV with 40 mV of RF. 2 Mohm loads IFI by about 0.2 dB of gain.
XRIN IFI IFG VSS sky130_fd_pr__res_high_po W=0.35 L=2000

* SPLIT TAILS
* long and in strong inversion to match, Vdsat about 0.15 V against 0.25 V of room at ss_cold.
* A tail's current mismatch reaches IFI as offset through R_S, and one unit per tail gave 7.3 mV
* of the 8.8 mV IF DC sigma. Each tail is two units in parallel on two in series (10 um by 40 um
* in effect), four times the area at the unit's W/L, because the kit's bins end at L = 20 um. The
* lower pair sits in its own well with the body at its source. With the body on VDD the tail
* carried 3 % less than ISV/7; in its own well it carries 5 % more, which keeps the OTA's slew.
XTAS SAS ISV VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTA SA ISV SAS SAS sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTBS SBS ISV VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTB SB ISV SBS SBS sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* INPUT PAIR
* low-threshold devices in their own wells, which keeps Vsg near 0.6 V at ss_cold
XPA DA IFG SA SA sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XPB VBO VREF SB SB sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* DEGENERATION
* About 5 Mohm sets D near 20 and Gm near 0.37 uS. The LO range halves the core current and the
* loop gain, so MODE low shorts the middle half of R_S to double Gm there.
XRS1 SA SA2 VSS sky130_fd_pr__res_high_po W=0.35 L=1250
XRS2 SA2 SMID VSS sky130_fd_pr__res_high_po W=0.35 L=1250
XRS3 SMID SB2 VSS sky130_fd_pr__res_high_po W=0.35 L=1250
XRS4 SB2 SB VSS sky130_fd_pr__res_high_po W=0.35 L=1250
XSWR SA2 MODE SB2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIRROR LOAD
* moderate inversion keeps VB working down to about 0.2 V. Two devices in series give the output
* resistance of one device twice as long. At 7 um by 14 um the mirror's pole sits near 400 kHz,
* twice that of the 10 um by 20 um devices before, for about 0.5 mV more IF offset sigma.
XNA1 DA DA NMA VSS sky130_fd_pr__nfet_01v8 W=7 L=14 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XNA2 NMA DA VSS VSS sky130_fd_pr__nfet_01v8 W=7 L=14 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XNB1 VBO DA NMB VSS sky130_fd_pr__nfet_01v8 W=7 L=14 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XNB2 NMB DA VSS VSS sky130_fd_pr__nfet_01v8 W=7 L=14 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* REFERENCE DIVIDER
* about 1 uA, loaded by two gates. VTH, at 0.4 VDD, is the slew assist's threshold.
XRU VDD VREF VSS sky130_fd_pr__res_high_po W=0.35 L=970
XRD1 VREF VTH VSS sky130_fd_pr__res_high_po W=0.35 L=194
XRD2 VTH VSS VSS sky130_fd_pr__res_high_po W=0.35 L=776

* SLEW ASSIST DETECTOR
* DET rises once IFI falls below VTH (LO start, MODE to LO). A comparator against the divider
* releases at the same IFI at every corner; the threshold of a single nfet had released at
* 0.35 V when hot, which left the loop a long tail from far below mid-supply.
XCT0 CS ISV VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCA DET IFI CS CS sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB CM VTH CS CS sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCM1 CM CM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCM2 DET CM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* DET rises only to the comparator's tail node, near 0.9 V, so a weak pfet loads the inverter.
* Its gate sits on VSS, not on ISV: a tail unit here went in and out of triode each time IF
* troughs grazed VTH, and the change of its gate charge moved ISV and the OTA's tails with it.
XI1P DETB VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1N DETB DET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ONE-SIDED FILTER
* The troughs of a large IF cross the threshold for a fraction of each 500 ns period, so the
* assist waits until IFI has stayed low for 0.4 to 1 us: one tail unit charges 0.43 pF while DET
* is high, and XTD empties it within nanoseconds once IFI rises, so the release is not delayed.
* XTS takes the unit's current while the filter rests, so that the unit stays in saturation.
* XI2 is long to limit its current while FLT ramps through it.
XTL TS ISV VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTC FLT DETB TS VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTD FLT DETB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTS TS DETB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCT FLT VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XI2P ENB FLT VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2N ENB FLT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI3P EN ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI3N EN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ASSIST SINK AND FILTER BYPASS
* Three L = 16 um devices in series sink 0.5 to 1.3 uA from VBO, so VB ramps at 35 to 90 mV/us
* into the 16 pF of compensation. XAB shorts R_X while EN is high, wide enough that C_X's share
* of the ramp drops under 1 mV across it; with VB left behind VBO, VB fell 5 mV past balance
* after the release.
XAS1 VBO EN AS1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAS2 AS1 EN AS2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAS3 AS2 EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAB VBO EN VB VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* COMPENSATION
* four plates of 30 um square (7.2 pF). C_X hangs on VBO through R_X at the loop's frequencies,
* so the integrator sees about 16 pF, and the loop crosses at 140 to 250 kHz with the LO off.
XCC VBO VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=4

* OUTPUT FILTER
* 56 kohm with 8.5 pF behind it and C_C in series puts a pole near 700 kHz. It turns the loop's
* residue at 1.5 to 2.5 MHz near -270 degrees, where it barely moves the gain, and keeps the
* OTA's noise off the gates. With 37.5 kohm the residue sat near -230 degrees at ff_hot and
* tilted the IF band by a further 0.3 dB.
XRX VBO VB VSS sky130_fd_pr__res_high_po W=0.35 L=56
XCX VB VSS sky130_fd_pr__cap_mim_m3_1 W=29 L=29 m=5

.ends dc_servo
