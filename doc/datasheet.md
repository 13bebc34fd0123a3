# menhalflo-mixer datasheet

menhalflo-mixer is a sub-harmonic downconversion mixer for an 868 MHz low-power receiver in SKY130. A balanced pair of nfet_01v8 devices in weak inversion takes a 433 MHz LO in antiphase at its gates and the RF in phase, and its summed drain current carries the 2 LO - RF product at the 2 MHz IF. The fundamental products cancel in the sum, so the synthesizer runs at half the RF and needs no doubler. A PTAT reference, an LO driver, a PMOS load with a range switch and a DC servo that holds the IF at mid-supply complete the IP. It draws about 300 uA in the HI range and 260 uA in the LO range at typical.

```
 LOP, LON --> lo_driver --C_LO--> G1, G2 <--C_RF-- RF
                                   |  (R_B from VB)
                         shm_core M1, M2, cascode
                                   | IFI
        ptat_ref --I_LD--> if_load (PMOS halves, MODE switch, R_LU, R_LD, R_F) --> IF
           |  I_LO to lo_driver, VCAS to the cascode, I_SV to the servo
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

Sources. Release run: `signoff run signoff/mixer.toml --release` on commit aab425a, whole mixer with the extracted core (capacitance only) and ptat_ref and dc_servo as schematic blocks. Core run: `signoff run signoff/mixer_core.toml --release` on the same commit, extracted core alone. Model: the Verilog-A model with the parameters of the block runs at the same corner (model bench in the release run, or `make sweep` at tt).

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Conversion gain, HI | corners | 16.09 (ff_hot) | 19.16 | 19.87 (ss_cold) | dB | release run, extracted core |
| Conversion gain, HI | mismatch, tt | 17.61 | 19.04 (mean) | 19.82 | dB | release run, extracted core |
| Conversion gain, LO | corners | 14.21 (ff_hot) | 15.80 | 16.18 (ss_cold) | dB | release run, extracted core |
| Gain spread, IF 1.5 to 2.5 MHz | corners, both ranges | 0.28 | 0.36 (HI) | 0.48 (ff_hot_high_rc, HI) | dB | release run, extracted core |
| 433 MHz at IF, below the per-gate LO, HI | mismatch, tt | 34.5 | 46.4 (mean) | 62.5 | dB | release run, extracted core |
| 433 MHz at IF, below the per-gate LO, HI | corners, no mismatch | 61.5 (tt) | 61.5 | 65.9 (ff_hot_high_rc) | dB | release run, extracted core |
| IF DC less VDD / 2 | corners, both ranges | -3.9 (ff_hot, LO) | -0.5 (HI) | 3.3 (ss_cold, HI) | mV | release run, extracted core |
| IF DC less VDD / 2, HI | mismatch, tt | -9.3 | 2.5 (mean) | 16.9 | mV | release run, extracted core |
| Supply current, HI | corners | 217.8 (ss_cold) | 299.6 | 402.2 (ff_hot) | uA | release run, extracted core |
| Supply current, LO | corners | 189.6 (ss_cold) | 259.8 | 348.1 (ff_hot) | uA | release run, extracted core |
| LO at the core gates, per gate, HI | corners | 115.5 (ss_cold) | 161.7 | 216.0 (ff_hot) | mV peak | release run, extracted core |
| LO at the weaker gate, VB and VCAS held | tt, ss_cold, ff_hot | 124.1 (ss_cold) | 163.0 | 194.2 (ff_hot) | mV peak | core run, extracted core |
| Servo phase margin | corners, both ranges | 66.1 (ff_hot, LO) |  | 72.2 | deg | release run, servo_loop bench |
| Servo crossover | corners, both ranges | 57 |  | 102 | kHz | release run, servo_loop bench |
| Reference current I_REF | corners | 3.70 (ss_cold) | 5.02 | 6.69 | uA | release run, startup bench, schematic |
| Reference settling, 1 us supply ramp | corners | 0.99 |  | 1.01 | us | release run, startup bench, schematic |
| RF amplitude at 1 dB compression, HI | corners | 107 (ss_cold) | 145 | 208 (ff_hot) | mV peak | model, release run |
| Input third-order intercept, HI, each tone (868.0 and 868.2 MHz) | tt |  | 395 |  | mV peak | model, make sweep on 4ed3446 |
| Model less transistors, HI gain | corners | +0.09 (ss_cold) | +0.20 | +0.80 (ff_hot) | dB | model bench, release run |

The supply-current rows of the specification apply at tt, where the HI range draws 299.6 uA against 400 uA. At ff_hot the PTAT currents are about 1.36 times larger and the HI range draws 402 uA.

## Operating modes

| MODE | Range | Core current I_tot at tt | Use |
|---|---|---|---|
| VDD | HI | 80 uA (two PMOS halves) | full gain |
| VSS | LO | 40 uA (one half) | about 3.4 dB less gain for 40 uA less supply current |

MODE is static. A change of range steps the PMOS current by half, IF moves toward a rail and the servo brings it back (recovery below). The servo's degeneration is halved in the LO range, which keeps its loop gain when the core's gain halves.

## Recovery

`make recovery` at the five CI corners, extracted core, outside CI (note "Corners, crossings and recovery"). Settled means that IF stays within 20 mV of mid-supply from then on.

| Event | Fastest | Slowest | Where slowest |
|---|---|---|---|
| LO start, HI | 3.8 us | 11.6 us | ff_hot_high_rc |
| LO start, LO | 3.7 us | 8.1 us | ff_hot_high_rc |
| MODE to LO | 3.5 us | 7.9 us | ff_hot_high_rc |
| MODE to HI | 7.0 us | 14.0 us | ss_cold |
| Power-up (1 us supply ramp, LO running), HI | 36.3 us | over 100 us | ss_cold |
| Power-up, LO | 27.7 us | 98.7 us | ss_cold |

Power-up at ss_cold is slow because VB starts at 0 V and the servo's OTA raises it at about 6 mV/us there. No specification limit applies, and the figure stands in signoff/pending.

## Model

model/shm_pair.va is the pair as two exponential devices on one held total current driving R_IF and C_IF (note "Verilog-A model notes"). Its parameters at each corner come from block runs of the drawn core, and it reads 0.09 to 0.80 dB above the extracted-core transistors in the HI range over the CI corners (release run). `make sweep` records its gain against LO amplitude, compression, two-tone products and spurious responses at tt (note "Model sweeps at tt").

## Layout

mixer_core (lo_driver, shm_core and if_load) is drawn with the kit's device generators and covers 10086 um2. ptat_ref and dc_servo are not drawn yet. The core passes DRC in KLayout and Magic and matches its schematic in netgen (core run).

## Plots

HI gain against the LO amplitude at the gates, model at tt, with the transistor mixer at the driver's own LO:

![gain against LO](model_gain_vs_lo.png)

IF output spectrum at tt in the HI range, 1 mV RF (release run, mixer bench window, extracted core):

![IF spectrum](if_spectrum_tt.png)

Gain compression, model at tt:

![compression](model_compression.png)

IF response at the CI corners in both ranges (release run, if_response bench, extracted core):

![IF response](if_response.png)

mixer_core layout:

![layout](mixer_core_layout.png)
