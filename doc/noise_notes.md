# Noise

The released design put 6.75 uV/sqrt(Hz) on the IF pin at 2 MHz (a LO-off `.noise` deck through signoff sim on commit 11e2936, extracted core, tt, HI, not kept), a double-sideband noise figure near 42 dB. Nearly all of it was bias noise. The LO tail's one-finger reference, copied 33 times into the tail, gave 3.8 uV/sqrt(Hz) through the tail's common mode on LDP and LDN and C_LO to both gates. The beta multiplier's devices and R_REF gave 1.5 to 3.2 uV/sqrt(Hz) each through I_LD into the load halves and I_LO into the tail.

## Quiet bias

Every mirror whose output current flows in the signal path now takes its gate through an RC filter with its corner near 20 kHz, so that neither the reference nor the filter resistor reaches the IF. Each filter is 1 Mohm of res_high_po (W = 0.35 um, L = 1000 um) into about 8 pF of MOS gate capacitance, which is inverted at every corner (7.8 to 8.4 pF over the CI corners and five further crossings, schematic operating points).

| Node | Reference | Filter capacitor | Block |
|---|---|---|---|
| VTAIL, the LO tail's gate | XMREF, one tail finger (1 x 1 um) at I_LO | nfet_01v8, 22 x (10 x 5 um), to VSS | ptat_ref |
| PG, the load halves' gate | XMPR, 8 fingers at I_LD | pfet_01v8, 24 x (10 x 5 um), to VDD | if_load (drawn) |
| VCAS, the cascode's gate | XMVP into XMVR on R_VC | nfet_01v8, 22 x (10 x 5 um), to VSS, beside the 1 pF MIM | ptat_ref |

- The tail's reference diode moved from lo_driver into ptat_ref, and mixer_core's port ILO became VTAIL. The quadrature version's two drivers will both sit on this one filtered gate, so that the reference's own mismatch cancels in the ratio of their LO amplitudes.
- The halves' gate capacitor is referred to VDD, their source, so the filter holds their source-gate voltage against supply ripple. It also holds PG against the halves' drain-gate coupling from IFI, which the diode alone had to absorb before.
- VB sits inside the servo loop and takes no such filter. R_X fell from 150 to 37.5 kohm with C_X raised to 8.5 pF at the same pole, which halves its noise (note "dc_servo design notes").
- R_B fell from 35 to 17.5 kohm. Once the bias was filtered, R_B's thermal noise at the gates was the largest source. Half the resistance costs 0.5 dB of gain through the LO swing and k_RF (mixer bench at tt, schematic: 21.23 dB at 35 kohm, 20.73 dB at 17.5 kohm). A quarter (8.75 kohm) gave 19.72 dB and 828 nV/sqrt(Hz) LO-off, about the same noise against the gain as 17.5 kohm, so it was not kept.
- The output devices' own noise stays. The tail (33 fingers of 1 x 1 um) gives 225 nV/sqrt(Hz) on the LO-off run at tt, the load halves 91 each (schematic). A tail at L = 2 um with its reference at the same length cut the tail's own noise to 140 nV/sqrt(Hz), but raised the common-mode 866 MHz at the gates from 6.0 to 7.7 mV at tt and from 8.6 to 10.5 mV at ss_cold (lo_driver bench, schematic). The noise row is met with L = 1 um, so the tail kept it.

## The noise bench

ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an estimate. The noise bench (measure/noise_bench.py, decks in benches/noise/) runs at every CI corner in the HI range:

1. `.noise` at the LO-off operating point gives every device's contribution at the IF pin at 2 MHz. Devices of the extracted core are named by the schematic device they match (model, nets and size).
2. One transient with the LO running and the RF quiet, started from the bias that the model bench's block run finds (bias.sp), injects small current tones at VTAIL (2 MHz, 6 nA), IFI (1.5 MHz, 60 nA) and VB (2.5 MHz, 20 nA). Each tone's transfer to the IF pin, over the LO-off AC transfer at the same frequency, is that path's ratio.
3. The devices that act through one of the three nodes are scaled by its ratio: the tail path (XMTAIL, XMREF and its filter, XMLO), the load path (the halves, XMPR and its filter, the range switch, R_LU, R_LD, XMLD) and the VB path (every dc_servo device, XMSV). The rest keep their LO-off value. The bench prints if_noise_nv, the root sum of squares, with lo_off_nv, the three ratios and the five largest contributors.

What the estimate leaves out: the core pair's noise near the LO harmonics, which the LO folds into the IF, and the pair's own noise and R_B's as the LO modulates their transfer (they are counted at their LO-off value; the VB ratio of about 0.86 suggests that this reads slightly high). The tail's ratio is about 2, not the third that the released design showed. With R_B at 17.5 kohm the gates are held to VB more firmly, so the tail's common-mode path, which partly cancelled the path through the LO amplitude, is mostly gone. Doubling the three tones moved the ratios by under 0.3 % at tt (schematic), so they are linear.

Every `.save` in a `.noise` deck makes ngspice refuse the analysis with an error line and still exit 0, so the LO-off deck saves nothing and the bench fails on any error line.

## Results
The noise bench in `signoff run signoff/mixer.toml --release` on commit afc3cc4 (extracted core, ptat_ref and dc_servo schematic, HI range), with the noise figure from the same run's mixer gain (`make noise-figure`, 1 kohm source at 290 K):

| Corner | if_noise_nv | lo_off_nv | ratio_tail | ratio_load | ratio_vb | HI gain (dB) | NF, DSB (dB) | NF, SSB (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 950 | 924 | 1.51 | 1.00 | 0.88 | 18.88 | 25.6 | 28.6 |
| ss_cold | 880 | 870 | 1.22 | 1.00 | 0.88 | 19.63 | 24.2 | 27.2 |
| ff_hot | 876 | 853 | 1.75 | 0.99 | 0.84 | 15.77 | 28.0 | 31.0 |
| slown_fastp_hot | 921 | 901 | 1.49 | 1.00 | 0.88 | 18.19 | 26.0 | 29.1 |
| ff_hot_high_rc | 928 | 939 | 0.95 | 1.00 | 0.88 | 16.48 | 27.8 | 30.8 |

At every corner the five largest contributors are the two R_B (401 to 473 nV/sqrt(Hz) each), the two core devices (339 to 393 each) and the tail's own fingers (272 to 346 counted). At tt the LO-off figure fell from 6.75 to 0.92 uV/sqrt(Hz), so the double-sideband noise figure fell by about 16 dB, from near 42 dB.

- The row (1500 nV/sqrt(Hz)) is met with 550 nV/sqrt(Hz) to spare at the worst corner.
- The aim of 750 nV/sqrt(Hz) is missed at every corner. R_B and the core pair alone give 830 nV/sqrt(Hz) at tt, and the pair's share is mostly the 1/f noise of L = 0.15 um devices, which their length cannot change without losing LO swing and gain. The attempts toward the aim are the two above (R_B at 8.75 kohm, the tail at L = 2 um) and the filters themselves; the best figure is this run's 876 to 950 nV/sqrt(Hz).
- The schematic core gave 1017 nV/sqrt(Hz) at tt with ratio_tail 2.07 (noise bench through `signoff sim --schematic` on the same circuit). The extracted core's tail path is smaller, which fits its lower LO swing at the gates.
- The noise bench costs about 40 to 55 s of CPU per corner (LO-off deck about 1 s, bias search 12 to 29 s, LO-running transient 20 to 26 s).
