# Verilog-A model notes

The model (model/shm_pair.va) is the sub-harmonic pair as two exponential devices that share one held total current, with the IF load on their summed drains. Each device carries

I_k = (I_tot / 2) exp((v_k -/+ dVt / 2 + v_hold) / (n V_T)),

and a slow hold moves v_hold until the mean of I_1 + I_2 is I_tot, which is what the DC servo does in the circuit. In steady state I_k = I_tot exp(v_k / n V_T) / < sum of exp(v_j / n V_T) >, and an LO of x n V_T per gate in antiphase with the RF in phase on both gates gives g_mix = (I_tot / n V_T) I2(x) / I0(x). The IF node carries I_tot in from the load and I_1 + I_2 out, and returns to mid-supply through R_IF and C_IF. OpenVAF compiles it, and it uses only continuous-time constructs (exp, ddt, $vt).

| Terminal | What it is |
|---|---|
| g1, g2 | swing of each gate about the held bias (LO, common-mode 866 MHz and RF), referred to ground |
| hold | the hold's bias; start it with `.ic` at the bias that the drive needs, or leave it to settle |
| ifo | IF output |
| mid | mid-supply reference of the IF |

| Parameter | Meaning |
|---|---|
| n | large-signal slope with the LO running, I_tot / (V_T dI_mean / dV_B) at I_tot |
| itot | total current that the servo holds |
| dvt | threshold of device 2 less that of device 1 |
| rif, cif | IF load with the LO running, as R parallel to C at 2 MHz, referred to the IF pin |
| fhold | crossover of the hold, 1 kHz by default |

The LO amplitude per gate, the common-mode 866 MHz (amplitude and phase against twice the LO) and k_RF are not model parameters. They set the gate drive in the bench deck (benches/model/shm_model.sp), as a receiver designer would set them from the datasheet.

## Model bench

The model bench is one command bench, measure/model_bench.py, with the cells ptat_ref, dc_servo and mixer_core (extracted core). At each corner it writes four decks from benches/model/ into its run folder and runs them with the header and netlist that signoff gives:

- bias.sp holds VB and IFI with sources (IFI at mid-supply) on the drawn core with its driver, load, servo input and bias. The load current with the core off is I_tot. Two biases 60 mV apart put VB near I_tot with the LO running, and two more 5 mV either side of it give n as the local log slope and the bias for I_tot. The noise bench starts its LO-running run from this deck's results too.
- blocks.sp holds VB at that bias in the same circuit. A 1 us window with 1 mV RF gives the LO and its phase at each gate, the common-mode 866 MHz and k_RF. A 10 mV probe at 2 MHz on IFI with the RF off gives the admittance at IFI and the transfer to the IF pin, and so R_IF and C_IF.
- pair_offset.sp drives each gate alone with the LO off and gives dVt from the two currents and the local slope.
- mixer_warm.sp is the whole transistor mixer in the HI range with VB, the compensation node, IFI and the driver outputs started at the values of the block run. The servo settles within 6 us instead of the mixer bench's 18 us, and the 2 us window after it goes through the mixer bench's post-processing, drift check included.

It then compiles the model with OpenVAF, runs it at 1 mV RF and searches the 1 dB compression point, and prints model.gain_db, model.gain_error_db (model less transistors), model.p1db_mv and every parameter, each with its source. The model runs take a 5 ps step: at 25 ps the gain read 0.18 dB low against 2.5 ps, at 5 ps 0.006 dB (model at the tt parameters, plain ngspice runs of the model deck, not kept).

## Agreement

Model bench at the five CI corners, extracted core (ptat_ref and dc_servo schematic), in `signoff run signoff/mixer.toml --release` on commit afc3cc4, after the bias rework:

| Corner | n | I_tot, uA | LO per gate, mV | cm 866 MHz, mV | R_IF, kohm | C_IF, fF | model, dB | transistors, dB | error, dB | P1dB (model), mV |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.51 | 79.7 | 159.8 | 9.8 | 42.3 | 500 | 19.23 | 18.88 | +0.35 | 147 |
| ss_cold | 2.48 | 56.5 | 114.5 | 11.1 | 47.3 | 494 | 19.90 | 19.63 | +0.27 | 108 |
| ff_hot | 2.85 | 108.3 | 212.5 | 9.3 | 35.2 | 528 | 16.63 | 15.77 | +0.85 | 211 |
| slown_fastp_hot | 2.49 | 106.4 | 189.0 | 9.3 | 35.2 | 523 | 18.54 | 18.19 | +0.35 | 175 |
| ff_hot_high_rc | 2.61 | 81.0 | 155.5 | 8.9 | 47.6 | 529 | 16.84 | 16.48 | +0.36 | 171 |

C_IF is about 75 fF smaller than before the rework (576 fF at tt on commit aab425a), because the halves' gate is now held by its filter capacitor, and their drain-gate coupling no longer comes back to IFI through the mirror. The error grew by 0.05 to 0.18 dB at every corner, and 0.15 dB of the 1 dB limit is left at ff_hot.

The transistor gains agree with the mixer bench's in the same run within 0.002 dB. The model reads high at every corner and meets model_agreement (1 dB), and the 0.5 dB aim is missed at ff_hot. Two effects add. The exponential law overstates the pair's second harmonic once the LO crest reaches moderate inversion, which is worst at ff_hot with 213 mV per gate. The block run also holds IFI with an ideal source, and at tt the same core with IFI free (VB held) gives 0.18 dB less than the held-IFI figures predict (extracted core, a plain ngspice run of the block deck with IFI left free, not kept), which we put down to the 433 and 866 MHz ripple on IFI that the source shorts. The model is less exact at a low LO. In a copy with the driver's reference mirror at half its width (84 mV per gate at tt) it read 1.6 dB above the transistors (signoff sim of the model bench at tt in the patched copy, extracted core, with the 100 kHz hold of the list below).

## Attempts that were dropped

- n as the slope between two biases 60 mV apart (the shm_core bench's method) gave errors, model less transistors on the extracted core through signoff sim at the five CI corners, of -0.50 (tt), +0.69 (ss_cold), -1.44 (ff_hot), -1.07 (slown_fastp_hot) and +0.28 dB (ff_hot_high_rc). The slope over 65 to 156 uA is not the slope at I_tot, and the definition asks for the latter.
- Adding the driver's third harmonic at the gates (10 to 16 mV, about -100 degrees) as a further drive moved the model 0.12 to 0.38 dB further from the transistors at every corner but ff_hot, where it came 0.07 dB closer (model runs on the block results of the same signoff sim runs, with the 100 kHz hold), so the drive keeps the fundamental and the common-mode tone.
- A hold that crossed over at 100 kHz took part in the IF. It added 0.14 dB at 2 MHz against the closed form of the equations, while the real servo's loop gain at 2 MHz is about -48 dB (a copy of the servo_loop deck that also reads the loop gain at 2 MHz, through signoff sim at tt in the HI range, extracted core, not kept). The hold now crosses over at 1 kHz and each run starts it at the bias that its drive needs.

## Limits of the model

- The RF path is a flat k_RF. The RF input network's response away from 868 MHz is left out.
- The load is one pole fitted at 2 MHz, so products far above the IF are the model's, not the circuit's.
- The gates carry the LO fundamental and the common-mode 866 MHz only. The servo's offset and the LO start are not modelled.
