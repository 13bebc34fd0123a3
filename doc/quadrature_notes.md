# Quadrature mixer

menhalflo_iq is the quadrature version of the IP, for a receiver that rejects the image of its 2 MHz low IF in the IF. It holds two channels built from the single mixer's blocks. The I channel's core takes the 433 MHz LO at 0 and 180 degrees and the Q channel's at 45 and 225 degrees, four phases of an octature LO, so that their 2LO products are 90 degrees apart. With the RF above 2LO, the Q channel's IF lags the I channel's by 90 degrees. Each channel has its own RF stage between the RF pin and its core, and its own DC servo.

```
                       +--> rf_stage I --> mixer_core I (LOIP 0, LOIN 180 deg) --> IFI_I --> IF_I
 RF (1 kohm) ----------+                              ^ VB_I (dc_servo I)
                       +--> rf_stage Q --> mixer_core Q (LOQP 45, LOQN 225 deg) --> IFI_Q --> IF_Q
                                                      ^ VB_Q (dc_servo Q)
 ptat_ref: VTAIL to both LO tails, ILD and ISV to channel I
 iq_bias (on VTAIL): a second ILD into the shared load reference, ISV of channel Q, IB of both RF stages
```

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V | |
| RF | input | AC coupled inside each RF stage | 1 mV at 868 MHz from 1 kohm in the benches |
| LOIP, LOIN | input | AC coupled inside | 433 MHz at 0 and 180 degrees, 0.4 V peak differential from 100 ohm |
| LOQP, LOQN | input | AC coupled inside | 433 MHz at 45 and 225 degrees, the same level |
| MODE | input | CMOS, static | HI range when high, both channels |
| IF_I, IF_Q | output | DC at VDD/2 | 0.3 pF each in the benches |

EN, the power-down pin of the plan, is not built yet.

## Bias for two channels

Both LO drivers' tails sit on ptat_ref's one filtered VTAIL, so that the reference diode's own mismatch cancels in the ratio of the two channels' LO amplitudes, where two reference diodes would leave about 0.6 dB of gain spread (design review, section "Quadrature pair"). Both cores' ILD pins are tied, so that the two load reference diodes act as one and both channels' load halves take their gate from one node through their own RC filters, which carry no DC current.

ptat_ref is unchanged, so the single mixer carries no current for the second channel. iq_bias carries it instead, from copies of the LO tail's finger on VTAIL: four fingers add about 20 uA to the shared ILD, two fingers in series give channel Q's servo its ISV, and one finger feeds a pfet diode whose copy drives the RF stages' bias replica with 5 uA. Both stages take their gate bias VG and their cascode gate VC from that one replica, so that neither the copy's mismatch nor the replica's reaches the ratio of the channels. With a replica and a copy for each stage, the stages' currents differed by 2.4 % (sigma) and their RF gain ratio by 0.16 dB, which left the image rejection 1.8 dB above its row in the worst of 10 samples (review of the built circuit, design review section "Quadrature pair").

The copies on VTAIL are not exact. At tt the four ILD fingers give 19.56 uA against ptat_ref's 20.04 uA (their drains sit at 0.39 to 0.73 V, below the reference diode's 0.75 to 0.85 V), so the shared load runs 1.2 % below the single mixer's, and channel Q's servo runs on 2.20 uA against channel I's 2.51 uA (2.4 % and 13 % low at tt, 1.5 to 3.5 % and 10 to 15 % over the CI corners, operating points of the iq bench's deck on 73362da, schematic). The servo's transconductance is set by its degeneration, so the lower ISV slows channel Q's slew a little and leaves its loop alone.

## RF isolation

Two channels on one RF pin couple through it: each channel's gates swing their capacitance and conductance at their own 2LO phase, which modulates the RF node, and the other channel converts what that puts there (design review, section "Quadrature pair"). We ran the iq bench at tt in HI with the two cores straight on the RF pin, and with each core on its own 1 kohm source, before the RF stages were built, and then the same two cases with the stages:

| Case | Gain I, Q (dB) | Gain ratio Q/I (dB) | Phase error (deg) | Image rejection (dB) |
|---|---|---|---|---|
| Both cores on one RF pin, no RF stages | 15.68, 15.61 | -0.071 | +5.85 | 25.8 |
| Each core on its own 1 kohm source, no RF stages | 18.58, 18.57 | -0.008 | -0.07 | 62.3 |
| Both RF stages on one RF pin (menhalflo_iq) | 20.90, 20.89 | -0.011 | -0.06 | 61.4 |
| Each RF stage on its own 1 kohm source | 21.87, 21.86 | -0.010 | -0.06 | 62.1 |

The first two rows ran on 96482c0 with the RF stage replaced by a wire or by a 1 kohm source of its own, the last two on 73362da (with its own source, each stage's C_IN bottom plate moved with it); every row is the iq bench at tt, HI, without mismatch, with a 3 us settle, on the extracted core with the other blocks as schematics, and every row's window was read with the fitted phasors of 9081e5b. Without stages the shared pin gives 5.85 degrees and 25.8 dB, as the plan's stand-in did (5.7 degrees, 26 dB). With the stages, the shared pin gives the same ratio and phase as separate sources, within 0.001 dB and 0.004 degrees, so the stages remove the coupling: the cascode's reverse isolation at 866 MHz is 57 to 61 dB from OUT to the RF pin (note "rf_stage design notes"). The -0.06 degrees left in both cases is the channels' own difference. The four-pair cancellation was not needed.

The stages also recover the RF that four C_RF took from the shared pin: each channel gains 5.2 dB against the shared pin without stages, and 2.3 dB against the single mixer (18.63 dB at tt).

## The iq bench

The iq bench (measure/iq_bench.py with benches/iq/) starts both channels warm, because a cold start with the LO start in it would cost about 11 us of two channels a run. An operating point of the quadrature mixer with the LO off gives each channel's VB and IFI. A held run with the LO running then holds each VB and each IFI, measures the current that each held IFI takes at two biases 60 mV apart below the LO-off VB and at two more 5 mV either side of the first estimate, and finds each channel's VB for its own load current, as the model bench's bias run does for one channel. The decks include the same circuit in the same order, so a mismatch sample draws the same devices in each. The transient starts each VB there, with the driver outputs at their mean with the LO running, and each servo trims its last millivolts. The window is 1 us from 2.5 us, whole periods of 1 MHz, and each half must hold its IF mean within 1 mV.

The drift check caught each start that fell short:

- Each channel's VB at its LO-off value less the shift that a single channel's bias run gives: the two channels' shared load runs 1.2 % under the single channel's, so at ss_cold the IF started 45 mV low, overshot by about 4 mV and still drifted by -1.5 and -1.8 mV (HI and LO) in a window from 3 us. A 4 us settle held every CI corner, but under mismatch the single channel's shift moved from 74 to 103 mV with its own draw, and made without mismatch it missed a sample's own shift by enough that the IF drifted by 4.8 mV at 4 us (sample 10 at tt).
- With each channel's own held bias the IF drifted by at most 0.21 mV from 2 us over the ten samples at tt, but channel Q, whose LO starts at 45 degrees, starts up to 8 mV off and rings back with about 1 us (ff_hot_high_rc, a 6 us lab run of the bench's deck), and drifted by 1.2 mV from 2 us there. Neither a ramped LO nor channel Q's LO started at a zero crossing removed it, so the window opens at 2.5 us, where channel Q drifts by at most 0.71 mV over the CI corners (ff_hot_high_rc) and 0.67 mV over the ten samples, and channel I by at most 0.19 mV.

A DFT over two IF periods also reads a settling IF mean into the IF bin, which moved the phase by up to 0.3 degrees in windows whose mean drifted by 0.3 mV. Both IF phasors are fitted by least squares with a quadratic baseline and the 433, 866 and 868 MHz residues. Sub-windows of 0.5 us then agree within 0.07 degrees and 0.01 dB.

A run simulates about 4.7 us of the two channels, 1.2 us of it in the held run's four 0.31 us transients, and takes about 2 minutes of CPU.

## Current

Supply current of each block at tt in the HI range with the LO running, from a 1.5 us lab run of the iq bench's warm deck with each block on a supply source of its own (commit 9ffc125, whose circuits are those of the CI run, schematic blocks and extracted cores):

| Block | Current (uA) |
|---|---|
| ptat_ref | 20.2 |
| iq_bias (the RF stages' replica, its pfet diode and copy) | 9.9 |
| rf_stage I, rf_stage Q | 80.2 each |
| dc_servo I, dc_servo Q | 4.9, 4.4 |
| mixer_core I, mixer_core Q (LO driver, core and load, with the shared load reference) | 273.9 each |
| Total | 747.8 |

The row iq_idd_hi allows 800 uA at tt, so 52 uA remain. The 700 uA aim is missed; it needs RF stages at about half their current, for example complementary current-reuse stages. Every current follows the one reference, so over 10 mismatch samples at tt the total spreads from 694 to 836 uA (sigma 45 uA, iq bench on 7aacdac); the specification sets the supply current at typical without mismatch.

## Results

The quadrature rows, from the iq bench on 7aacdac at their corners and samples, the same figures as in the CI run of 7809b26, extracted cores with the other blocks as schematics:

| Figure | HI, CI corners | HI, 10 samples at tt | LO, tt, ss_cold, ff_hot |
|---|---|---|---|
| Gain of the lower channel (dB) | 17.77 (ff_hot_high_rc) to 20.88 (tt) | 19.09 to 22.87 | 16.56 (ff_hot) to 17.60 (tt) |
| Gain ratio Q/I (dB) | -0.018 to -0.002 | -0.146 to +0.162 (sigma 0.114) | -0.018 to -0.008 |
| Phase error (deg) | -0.30 to -0.10 | -0.79 to +0.31 (sigma 0.41) | -0.18 to -0.07 |
| Image rejection (dB) | 51.3 to 59.6 | 38.7 to 49.6 | 55.9 to 58.6 |
| LO feedthrough, the weaker channel (dB) | 58.8 to 62.8 | 38.1 to 48.2 | |
| IF DC of the larger channel (mV) | -3.76 to +1.38 | -17.8 to +13.8 | -3.40 to -0.68 |
| Supply current (uA) | 538.5 (ss_cold) to 1009.4 (ff_hot), 747.8 at tt | 694.0 to 835.7 | 669.1 at tt |

The channels stay balanced over the corners to within 0.02 dB and 0.3 degrees, so the image rejection under mismatch comes from the devices' spread: the gain ratio's 0.114 dB and the phase's 0.41 degrees (sigma). With a replica and a pfet copy for each RF stage instead of one shared replica, the gain ratio spread by 0.21 dB (sigma) and the worst of the same 10 seeds gave 31.99 dB (make mc-iq on 2f1bf53, whose servo had one unit per tail, so its samples drew other devices).

## Noise

On the LO-off `.noise` run at tt in HI (the iq_noise bench on deae8bb), each IF pin carries 872 nV/sqrt(Hz) at 2 MHz, of which the channel's own RF stage gives 26 nV/sqrt(Hz) (0.09 % of the power) and the other channel's stage 0.5 nV/sqrt(Hz), through the shared bias. The high-pass at each stage's output keeps the stage's baseband noise off the gates. A LO-off run does not convert the stage's noise at the RF: at 868 MHz the noise at the I stage's output, referred to the open-circuit RF source, is 8.64 nV/sqrt(Hz), 52 % of it in power the stage's own (about 6.2 nV/sqrt(Hz)) and the rest mostly the 1 kohm source, against about 105 nV/sqrt(Hz) of the core referred to the RF pin. Both figures are estimates; the single mixer's noise bench, which counts the bias paths with the LO running, was not run on the quadrature mixer.
