# menhalflo-mixer datasheet

menhalflo-mixer is a sub-harmonic downconversion mixer for an 868 MHz low-power receiver in SKY130. A balanced pair of nfet_01v8 devices in weak inversion takes a 433 MHz LO in antiphase at its gates and the RF in phase, and its summed drain current carries the 2 LO - RF product at the 2 MHz IF. The fundamental products cancel in the sum, so the synthesizer runs at half the RF and needs no doubler. A PTAT reference, an LO driver, a PMOS load with a range switch and a DC servo that holds the IF at mid-supply complete the IP. It draws about 300 uA in the HI range and 260 uA in the LO range at typical. A quadrature version, menhalflo_iq, holds two such channels on an octature LO with an RF stage each, for a receiver that rejects the image in the IF (section "Quadrature version").

```
 LOP, LON --> lo_driver --C_LO--> G1, G2 <--C_RF-- RF
                                   |  (R_B from VB)
                         shm_core M1, M2, cascode
                                   | IFI
        ptat_ref --I_LD--> if_load (RC-filtered PMOS halves, MODE switch, R_LU, R_LD, R_F) --> IF
           |  filtered VTAIL to the driver's tail, filtered VCAS to the cascode, I_SV to the servo
        dc_servo: IFI against VREF --> VB     (MODE doubles its gm)
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.7 to 1.9 V |
| VSS | ground | one ground, which also taps the substrate |
| RF | input | 868 MHz from the LNA, characterised from a 1 kohm source. AC coupled to both gates inside (C_RF), so the pin carries no DC. |
| LOP, LON | input | 433 MHz in antiphase, 0.4 V peak differential from 50 ohm on each side. AC coupled inside. |
| MODE | input | static CMOS level: VDD selects the HI range, VSS the LO range |
| IF | output | 2 MHz IF at mid-supply DC, through 9.4 kohm of R_F. Characterised into 0.3 pF. |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | -40 to 85 C |
| Process | the five CI corners below, and the crossings of the note "Corners, crossings and recovery" |
| LO | 433 MHz, 0.4 V peak differential from 100 ohm |
| RF | 867.5 to 868.5 MHz (IF 1.5 to 2.5 MHz) from 1 kohm, small-signal figures at 1 mV peak open-circuit |

## Electrical characteristics

The conversion gain is the IF amplitude at 2 MHz against the RF source's 1 mV peak open-circuit amplitude. Corner figures are the least (min) and greatest (max) over the five CI corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high), ff_hot (ff, 1.9 V, 85 C, low), slown_fastp_hot (kit fs: slow NMOS and fast PMOS, 1.7 V, 85 C, resistors low, capacitors high) and ff_hot_high_rc (ff, 1.9 V, 85 C, high). Typical is tt. Mismatch figures come from 20 fixed-seed samples at tt.

Sources. CI run: `signoff run signoff/mixer.toml` through `.ci/run` on a clean clone of commit 7809b26, whole mixer with the extracted core (capacitance only) and ptat_ref and dc_servo as schematic blocks. Core run: `signoff run signoff/mixer_core.toml --release` on commit 28345c7, whose drawn core and configuration are those of fbe3624, extracted core alone, with ptat_ref's schematic feeding it. Model: the Verilog-A model with the parameters of the block runs at the same corner (model bench in the CI run). Large-signal figures come from the model with its IF limit and from the transistors' large-signal record, with the runs named in the section "Large signals".

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Conversion gain, HI | corners | 15.52 (ff_hot) | 18.62 | 19.36 (ss_cold) | dB | CI run, extracted core |
| Conversion gain, HI | mismatch, tt | 17.86 | 18.60 (mean) | 19.49 | dB | CI run, extracted core |
| Conversion gain, LO | corners | 13.69 (ff_hot) | 15.26 | 15.64 (ss_cold) | dB | CI run, extracted core |
| Gain spread, IF 1.5 to 2.5 MHz | corners, both ranges | 0.21 | 0.26 (HI) | 0.40 (ff_hot, LO) | dB | CI run, mixer bench, extracted core |
| 433 MHz at IF, below the per-gate LO, HI | mismatch, tt | 35.3 | 45.4 (mean) | 60.6 | dB | CI run, extracted core |
| 433 MHz at IF, below the per-gate LO, HI | corners, no mismatch | 59.8 (tt) | 59.8 | 64.4 (ff_hot_high_rc) | dB | CI run, extracted core |
| IF DC less VDD / 2 | corners, both ranges | -3.5 (ff_hot) | -1.1 (HI) | 1.5 (ss_cold, HI) | mV | CI run, extracted core |
| IF DC less VDD / 2, HI | mismatch, tt | -15.3 | -3.5 (mean) | 7.4 | mV | CI run, extracted core |
| IF DC less VDD / 2, HI, standard deviation | mismatch, tt |  | 5.8 |  | mV | CI run, extracted core |
| Supply current, HI | corners | 218.1 (ss_cold) | 300.0 | 402.8 (ff_hot) | uA | CI run, extracted core |
| Supply current, LO | corners | 190.0 (ss_cold) | 260.2 | 348.7 (ff_hot) | uA | CI run, extracted core |
| LO at the core gates, per gate, HI | corners | 113.1 (ss_cold) | 157.9 | 210.1 (ff_hot) | mV peak | CI run, extracted core |
| LO at the weaker gate, VB held | tt, ss_cold, ff_hot | 116.2 (ss_cold) | 160.0 | 210.8 (ff_hot) | mV peak | core run, extracted core |
| Servo phase margin, LO off | corners, both ranges | 50.4 (tt, LO) | 55.8 (HI) | 60.5 (ff_hot_high_rc, HI) | deg | CI run, servo_loop bench |
| Servo phase margin, LO running | corners, both ranges | 54.2 (tt, LO) | 59.9 (HI) | 64.1 (ff_hot_high_rc, HI) | deg | CI run, servo_loop bench, LO-off loop scaled by the core's transconductance with the LO running |
| Servo crossover, LO off | corners, both ranges | 137 (ff_hot_high_rc, HI) | 200 (HI) | 248 (ff_hot, LO) | kHz | CI run, servo_loop bench |
| Servo crossover, LO running | corners, both ranges | 120 (ff_hot_high_rc, HI) | 176 (HI) | 217 (ff_hot, LO) | kHz | as above |
| IF within 3 mV of its final level after the LO starts | corners, both ranges | 5.6 (ff_hot, HI) | 6.8 (HI) | 8.7 (ff_hot_high_rc, LO) | us | make recovery on 7c35dd8 (before the servo's tails were rebuilt), extracted core |
| Reference current I_REF (I_LD / 4) | corners | 3.56 (ss_cold) | 5.01 | 6.79 (ff_hot) | uA | CI run, startup bench, schematic |
| Reference settling, 1 us supply ramp | corners | 1.01 |  | 1.03 | us | CI run, startup bench, schematic |
| RF amplitude at 1 dB compression, HI | corners | 50.7 (slown_fastp_hot) | 65.2 | 75.1 (ff_hot_high_rc) | mV peak | model with the IF limit, model bench, CI run |
| Gain compression at 80 mV of RF, HI | tt, ss_cold | 1.38 (tt) |  | 1.52 (ss_cold) | dB | transistors, make large-signal on b95c392, extracted core |
| IF DC shift with 40 mV of RF against 1 mV, HI | tt, ss_cold | -1.2 (ss_cold) |  | +2.3 (tt) | mV | as above |
| Input third-order intercept, HI, each tone (868.0 and 868.2 MHz) | tt |  | 295 |  | mV peak | model with the IF limit, make sweep on 2e15fde |
| Input second-order intercept, HI, each tone (869 and 871 MHz, IM2 at 2 MHz) | tt |  | 125 |  | mV peak | model with the IF limit, make sweep on 2e15fde |
| Model less transistors, HI gain | corners | +0.24 (ss_cold) | +0.33 | +0.88 (ff_hot) | dB | model bench, CI run |
| IF output noise at 2 MHz, HI | corners | 837 (ff_hot) | 908 | 908 (tt) | nV/sqrt(Hz) | noise bench, CI run, estimate |
| Noise figure, double sideband, HI | corners | 24.1 (ss_cold) | 25.5 | 27.9 (ff_hot) | dB | noise bench and mixer bench, CI run, estimate |
| Noise figure, single sideband, HI | corners | 27.1 (ss_cold) | 28.5 | 30.9 (ff_hot) | dB | as above |

The supply-current rows of the specification apply at tt, where the HI range draws 300.0 uA against 400 uA. At ff_hot the PTAT currents are about 1.36 times larger and the HI range draws 403 uA.

The LO feedthrough at the IF pin relies on R_F into the 0.3 pF load, which together take about 17 dB off the 433 MHz residue. With 0.15 pF on the IF pin the feedthrough at tt without mismatch falls from 61.3 to 56.0 dB (mixer bench with the lighter load through `signoff sim` on commit afc3cc4, extracted core), so the worst of the 20 mismatch samples would fall from 33.8 dB to about 28.5 dB, under the specification's 30 dB. The lighter load was not run again on the redesigned servo, whose CI run gives 59.8 dB at tt without mismatch and 35.3 dB in the worst sample with the 0.3 pF load. A lighter load needs its own capacitance at the IF pin.

## Noise

The noise figures are estimates. ngspice has no periodic noise analysis, so the noise bench takes every device's noise at the IF pin from a `.noise` run at the LO-off operating point, and counts the sources that act through the LO tail's gate, the IF node's load current and VB through their transfer with the LO running, measured with small injected tones. The rest keep their LO-off value, and the core pair's noise near the LO harmonics, which the LO folds into the IF, is not counted (note "Noise"). The noise figure takes that density and the mixer bench's HI gain at the same corner of the CI run, against a 1 kohm source at 290 K. The double-sideband figure counts the source's noise in the RF and the image sideband; the single-sideband figure is 3 dB more.

| Corner | IF noise (nV/sqrt(Hz)) | HI gain (dB) | NF, DSB (dB) | NF, SSB (dB) |
|---|---|---|---|---|
| tt | 908 | 18.62 | 25.5 | 28.5 |
| ss_cold | 841 | 19.36 | 24.1 | 27.1 |
| ff_hot | 837 | 15.52 | 27.9 | 30.9 |
| slown_fastp_hot | 882 | 17.92 | 25.9 | 29.0 |
| ff_hot_high_rc | 896 | 16.26 | 27.7 | 30.7 |

The largest sources at tt are the two R_B (421 nV/sqrt(Hz) each at the IF pin), the two core devices (381 each, mostly their 1/f noise at L = 0.15 um), the LO tail's own fingers (330 counted with the LO running) and the servo's R_X (202). The bias filters have a 20 kHz corner, so the reference's noise stays out of the IF band, and after a 1 us supply ramp the filtered gates settle within 1 mV in 47 to 61 us (VTAIL) and 63 to 83 us (VCAS) over the CI corners (startup bench, CI run).

## Operating modes

| MODE | Range | Core current I_tot at tt | Use |
|---|---|---|---|
| VDD | HI | 80 uA (two PMOS halves) | full gain |
| VSS | LO | 40 uA (one half) | about 3.4 dB less gain for 40 uA less supply current |

MODE is static. A change of range steps the PMOS current by half, IF moves toward a rail and the servo brings it back (recovery below). The servo's degeneration is halved in the LO range, which keeps its loop gain when the core's gain halves.

## Recovery

`make recovery` at the five CI corners in both ranges on commit 7c35dd8, extracted core, outside CI (note "Corners, crossings and recovery"). It was not run again after the servo's tails were rebuilt, which raised its up-slew by up to 6 % and its phase margins by 0.5 to 2.5 degrees. The bench takes the IF mean over one IF period, and settled means that it stays within 20 mV of mid-supply from then on; the 3 mV figure is within 3 mV of the IF's final level.

| Event | Fastest | Slowest | Where slowest |
|---|---|---|---|
| LO start, HI | 4.0 us | 5.6 us | slown_fastp_hot |
| LO start, LO | 5.0 us | 6.6 us | slown_fastp_hot |
| LO start to within 3 mV, both ranges | 5.6 us | 8.7 us | ff_hot_high_rc, LO |
| MODE to LO | 4.0 us | 5.0 us | slown_fastp_hot |
| MODE to HI | 4.2 us | 8.4 us | ss_cold |
| Power-up (1 us supply ramp, LO running), HI | 40.4 us | 51.8 us | ss_cold |
| Power-up, LO | 32.9 us | 46.8 us | ss_cold |
| LO start with 40 mV of RF, HI | 5.0 us | 7.0 us | ss_cold (ss_cold and ff_hot_high_rc run) |

The servo's slew assist pulls VB down once IFI has stayed below 0.4 VDD for 0.4 to 1 us, so a large IF does not trip it. The change to the HI range and power-up rely on the servo's own up slew. No specification limit applies to these times.

## Large signals

The IF swings by about 9 mV per mV of RF, so a wanted signal or blocker of tens of millivolts at the RF pin takes IFI within a few tenths of a volt of the rails. There the load's PMOS halves and the cascoded core start to lose current, and the gain compresses well before the IF clips.

The 1 dB compression point and the two intercepts in the table above are the Verilog-A model's. Its IF is limited by the knees of the load and the core that a held-IFI sweep of the drawn core gives at each corner (note "Verilog-A model notes", section "IF headroom"). The compression points come from the model bench: `make model` at tt on commit 2e15fde and `signoff sim signoff/mixer.toml model --corner ss_cold,ff_hot,slown_fastp_hot,ff_hot_high_rc --samples 0` on commit 5000fbb. The intercepts come from `make sweep` at tt on commit 2e15fde (note "Model sweeps at tt").

The model was checked against the transistors (extracted core, ptat_ref and dc_servo schematic, HI range) in two places:

| Check | Corner | RF, mV peak | Model | Transistors | Run |
|---|---|---|---|---|---|
| HI gain | tt | 90 | 17.02 dB | 16.99 dB | model bench, make model on 2e15fde (row model_large_signal, +0.03 dB) |
| Compression against 1 mV | tt | 90 | 2.21 dB | 1.89 dB | as above (row model_large_signal_depth) |
| Compression against 1 mV | tt | 40, 80 | 0.34, 1.74 dB | 0.26, 1.45 dB | make sweep on 2e15fde, make large-signal on 5000fbb |
| IF minimum and maximum | tt | 90 | 0.27, 1.52 V | 0.33, 1.53 V | model bench, make model on 2e15fde |

The model compresses about 0.3 dB more than the transistors at 80 to 90 mV. At ss_cold only the transistors' record exists: 0.29 dB of compression at 40 mV and 1.71 dB at 80 mV, against the model's 1 dB point at 63.5 mV. The intercepts were not checked against transistors.

The second-order response is strong. The RF reaches both gates in phase, so two RF tones 2 MHz apart move the pair's mean current at their difference, which lands on the IF directly. The IM2 at the IF is 22 dB under the wanted response with 10 mV per tone, and the input second-order intercept (125 mV per tone) is lower than the third-order one (295 mV). A receiver has to keep blockers 2 MHz apart (or any pair that differs by the IF) well under these levels, or filter them ahead of the mixer.

The servo holds the IF's mean near mid-supply with a large IF: against its value at 1 mV of RF it moves by -1.2 mV at ss_cold and +2.3 mV at tt with 40 mV, and by -5.9 and +5.4 mV with 80 mV (make large-signal on b95c392). Before the servo's redesign 80 mV moved it by +44.8 mV at ss_cold, because the IFI troughs tripped the slew assist (note "IF DC at a large RF").

## Quadrature version

menhalflo_iq holds two channels of the blocks above, I and Q, on one RF pin. The I channel's core takes the LO at 0 and 180 degrees, the Q channel's at 45 and 225 degrees, so their 2LO products are 90 degrees apart, and with the RF above 2LO the Q channel's IF lags the I channel's by 90 degrees. A receiver combines the two IF outputs (for example I plus Q shifted by 90 degrees) to reject the image at 864 MHz. Each channel has an RF stage of its own, a cascoded, degenerated common-source nfet with a high-pass to its core that shunts the IF band, which keeps each channel's gate modulation off the other channel (note "Quadrature mixer"). Both channels share the reference and the filtered bias nodes, and each has its own DC servo.

```
                        +--> rf_stage I --> mixer_core I (LOIP 0, LOIN 180 deg) --> IF_I
 RF (from the LNA) -----+                          ^ VB_I <-- dc_servo I
                        +--> rf_stage Q --> mixer_core Q (LOQP 45, LOQN 225 deg) --> IF_Q
                                                   ^ VB_Q <-- dc_servo Q
 ptat_ref and iq_bias: one filtered VTAIL for both LO tails, one load reference, one RF stage bias
```

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.7 to 1.9 V |
| VSS | ground | one ground, which also taps the substrate |
| RF | input | 868 MHz from the LNA, characterised from a 1 kohm source, AC coupled inside each RF stage |
| LOIP, LOIN | input | 433 MHz at 0 and 180 degrees, 0.4 V peak differential from 50 ohm on each side, AC coupled inside |
| LOQP, LOQN | input | 433 MHz at 45 and 225 degrees, the same level |
| MODE | input | static CMOS level: VDD selects the HI range, VSS the LO range, both channels |
| IF_I, IF_Q | output | the two IF outputs at mid-supply DC, each through 9.4 kohm of R_F, characterised into 0.3 pF each |

The power-down pin EN is not built yet.

The gain ratio is the Q channel's 2 MHz IF amplitude over the I channel's, the phase error the phase of Q against I less 90 degrees, and the image rejection the ratio of wanted to image response that an ideal IF combiner gets from them, (1 + 2 g cos e + g^2) / (1 - 2 g cos e + g^2). Sources: the iq bench in the CI run (7809b26), HI at the five CI corners, LO at tt, ss_cold and ff_hot, and 10 fixed-seed mismatch samples at tt in HI, extracted cores with the other blocks as schematics. Each run starts warm and reads both IF pins over 1 us (note "Quadrature mixer", section "The iq bench").

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Conversion gain, the lower channel, HI | corners | 17.77 (ff_hot_high_rc) | 20.88 | 20.88 (tt) | dB | iq bench, extracted cores |
| Conversion gain, the lower channel, HI | mismatch, tt | 19.09 | 20.75 (mean) | 22.87 | dB | iq bench, extracted cores |
| Conversion gain, the lower channel, LO | tt, ss_cold, ff_hot | 16.56 (ff_hot) | 17.60 | 17.60 (tt) | dB | iq bench, extracted cores |
| Gain ratio Q/I, HI | corners | -0.018 (ff_hot) | -0.011 | -0.002 (slown_fastp_hot) | dB | iq bench, extracted cores |
| Gain ratio Q/I, HI | mismatch, tt | -0.146 | +0.010 (mean) | +0.162 | dB | iq bench, extracted cores, sigma 0.114 dB |
| Gain ratio Q/I, LO | tt, ss_cold, ff_hot | -0.018 (ff_hot) | -0.011 | -0.008 (ss_cold) | dB | iq bench, extracted cores |
| Phase of Q against I less 90 degrees, HI | corners | -0.30 (ff_hot_high_rc) | -0.10 | -0.10 (tt) | deg | iq bench, extracted cores |
| Phase error, HI | mismatch, tt | -0.79 | -0.15 (mean) | +0.31 | deg | iq bench, extracted cores, sigma 0.41 deg |
| Phase error, LO | tt, ss_cold, ff_hot | -0.18 (ss_cold) | -0.11 | -0.07 (ff_hot) | deg | iq bench, extracted cores |
| Image rejection, ideal IF combiner, HI | corners | 51.3 (ff_hot_high_rc) | 59.6 | 59.6 (tt) | dB | iq bench, extracted cores |
| Image rejection, ideal IF combiner, HI | mismatch, tt | 38.7 | 44.1 (mean) | 49.6 | dB | iq bench, extracted cores |
| Image rejection, ideal IF combiner, LO | tt, ss_cold, ff_hot | 55.9 (ss_cold) | 58.5 | 58.6 (ff_hot) | dB | iq bench, extracted cores |
| 433 MHz at an IF pin, below its per-gate LO, HI | corners | 58.8 (ss_cold) | 58.9 | 62.8 (ff_hot_high_rc) | dB | iq bench, extracted cores |
| 433 MHz at an IF pin, below its per-gate LO, HI | mismatch, tt | 38.1 | 42.3 (mean) | 48.2 | dB | iq bench, extracted cores |
| IF DC less VDD / 2, the larger channel, HI | corners | -3.76 (ff_hot) | -1.24 | +1.38 (ss_cold) | mV | iq bench, extracted cores |
| IF DC less VDD / 2, the larger channel, HI | mismatch, tt | -17.8 | -1.9 (mean) | +13.8 | mV | iq bench, extracted cores |
| IF DC less VDD / 2, the larger channel, LO | tt, ss_cold, ff_hot | -3.40 (ff_hot) | -2.07 | -0.68 (ss_cold) | mV | iq bench, extracted cores |
| Supply current, HI | corners | 538.5 (ss_cold) | 747.8 | 1009.4 (ff_hot) | uA | iq bench, extracted cores |
| Supply current, HI | mismatch, tt | 694.0 | 748.5 (mean) | 835.7 | uA | iq bench, extracted cores |
| Supply current, LO | tt, ss_cold, ff_hot | 482.6 (ss_cold) | 669.1 | 902.6 (ff_hot) | uA | iq bench, extracted cores |

The supply current applies at tt, where the HI range draws 747.8 uA against the 800 uA of the row iq_idd_hi; the README gives each block's share. The noise at each IF pin on the LO-off `.noise` run at tt in HI is 872 nV/sqrt(Hz), of which each channel's RF stage gives 26 nV/sqrt(Hz) (iq_noise bench on deae8bb, whose circuits are those of 7809b26, an estimate that does not count the stage's own noise converted from the RF; at 868 MHz the stage adds about 6.2 nV/sqrt(Hz) referred to the source, against about 105 nV/sqrt(Hz) of the core referred to the RF pin).

IF spectra of both channels at tt in the HI range, 1 mV of RF (iq bench window on 7aacdac, the same in the CI run, extracted cores). Channel Q's skirt is its IF mean still settling by 0.5 mV across the window:

![quadrature IF spectra](iq_spectra_tt.png)

## Model

model/shm_pair.va is the pair as two exponential devices on one held total current driving R_IF and C_IF, with the IF limited at the knees of the load and the core (note "Verilog-A model notes"). Its parameters at each corner come from block runs of the drawn core, and it reads 0.27 to 0.84 dB above the extracted-core transistors in the HI range over the CI corners at 1 mV (model bench on 5000fbb and 2e15fde, 0.27 to 0.85 dB in the release run before the limit). `make sweep` records its gain against LO amplitude, compression, two-tone products of second and third order and spurious responses at tt (note "Model sweeps at tt", make sweep on 2e15fde).

## Layout

mixer_core (lo_driver, shm_core and if_load) is drawn with the kit's device generators and covers 10087 um2. ptat_ref, dc_servo, rf_stage and iq_bias are not drawn yet. The core passes DRC in KLayout and Magic and matches its schematic in netgen (core run).

## Plots

HI gain against the LO amplitude at the gates, model at tt, with the transistor mixer at the driver's own LO:

![gain against LO](model_gain_vs_lo.png)

IF output spectrum at tt in the HI range, 1 mV RF (CI run, mixer bench window, extracted core):

![IF spectrum](if_spectrum_tt.png)

Gain compression at tt, model with the IF limit (make sweep on 2e15fde) and transistors (make large-signal on 5000fbb, extracted core):

![compression](model_compression.png)

Second-order response at tt, model with the IF limit (make sweep on 2e15fde):

![second order](model_second_order.png)

IF response at the CI corners in both ranges (CI run, mixer bench's three tones, extracted core):

![IF response](if_response.png)

mixer_core layout:

![layout](mixer_core_layout.png)
