# Verilog-A model notes

The model (model/shm_pair.va) is the sub-harmonic pair as two exponential devices that share one held total current, with the IF load on their summed drains. Each device carries

I_k = (I_tot / 2) exp((v_k -/+ dVt / 2 + v_hold) / (n V_T)),

and a slow hold moves v_hold until the mean of I_1 + I_2 is I_tot, which is what the DC servo does in the circuit. In steady state I_k = I_tot exp(v_k / n V_T) / < sum of exp(v_j / n V_T) >, and an LO of x n V_T per gate in antiphase with the RF in phase on both gates gives g_mix = (I_tot / n V_T) I2(x) / I0(x). The IF node carries I_tot in from the load and I_1 + I_2 out, and returns to mid-supply through R_IF and C_IF. Both currents fall as the IF runs out of headroom (section "IF headroom"). OpenVAF compiles it, and it uses only continuous-time constructs (exp, limexp, ddt, $vt).

| Terminal | What it is |
|---|---|
| g1, g2 | swing of each gate about the held bias (LO, common-mode 866 MHz and RF), referred to ground |
| hold | the hold's bias; start it with `.ic` at the bias that the drive needs, or leave it to settle |
| ifo | IF output |
| mid | mid-supply reference of the IF, VDD / 2; every terminal is referred to VSS |

| Parameter | Meaning |
|---|---|
| n | large-signal slope with the LO running, I_tot / (V_T dI_mean / dV_B) at I_tot |
| itot | total current that the servo holds |
| dvt | threshold of device 2 less that of device 1 |
| rif, cif | IF load with the LO running, as R parallel to C at 2 MHz, referred to the IF pin, with the servo's loop gain at the IF counted |
| vkload | knee of the load's PMOS halves: the load delivers I_tot (1 - exp(-(VDD - V_IF) / vkload)) |
| vkcore | knee of the cascoded core: the pair's current is (I_1 + I_2)(1 - exp(-V_IF / vkcore)) |
| fhold | crossover of the hold, 1 kHz by default |

The LO amplitude per gate, the common-mode 866 MHz (amplitude and phase against twice the LO) and k_RF are not model parameters. They set the gate drive in the bench deck (benches/model/shm_model.sp), as a receiver designer would set them from the datasheet.

## Model bench

The model bench is one command bench, measure/model_bench.py, with the cells ptat_ref, dc_servo and mixer_core (extracted core). At each corner it writes five decks from benches/model/ into its run folder and runs them with the header and netlist that signoff gives:

- bias.sp holds VB and IFI with sources (IFI at mid-supply) on the drawn core with its driver, load, servo input and bias. The load current with the core off is I_tot. Two biases 60 mV apart put VB near I_tot with the LO running, and two more 5 mV either side of it give n as the local log slope and the bias for I_tot. The noise bench starts its LO-running run from this deck's results too.
- blocks.sp holds VB at that bias in the same circuit. A 1 us window with 1 mV RF gives the LO and its phase at each gate, the common-mode 866 MHz and k_RF. A 10 mV probe at 2 MHz on IFI with the RF off gives the admittance at IFI and the transfer to the IF pin, and so R_IF and C_IF. The servo's loop gain at 2 MHz divides the load's impedance by 1 + T, so the admittance is multiplied by 1 + T before R_IF and C_IF are taken. T comes from the servo_loop bench's AC deck (benches/servo_loop.sp, LO off, HI range) at 2 MHz, scaled by the core's transconductance with the LO running over that with it off, both from bias.sp. The faster servo's residue at 2 MHz is 32 to 47 dB down at -300 to -365 degrees (LO-off AC in HI over the CI corners, servo_loop lab runs), which takes up to about 0.13 dB off the transistors' gain, most at ff_hot; without it in the load the model read 0.98 dB above the transistors at ff_hot (model bench at ff_hot, lab run).
- pair_offset.sp drives each gate alone with the LO off and gives dVt from the two currents and the local slope.
- headroom.sp holds VB at that bias and drives IFI from an ideal source with the LO running, from mid-supply to VSS, up to VDD and back at 4 V/us, once with the core at the bias and once with VB at 0. It gives vkload and vkcore (section "IF headroom").
- mixer_warm.sp is the whole transistor mixer in the HI range with VB, the compensation node, IFI and the driver outputs started at the values of the block run. The servo settles within 3 us instead of the mixer bench's 10 us, and the 2 us window after it goes through the mixer bench's post-processing, drift check included (the window drifted by 0.03 mV at tt and 0.09 mV at ff_hot_high_rc, and the error moved by 0.003 dB against a 6 us settle, model bench lab runs). At the corners that the command names (`--large-signal-corners`, tt in signoff/mixer.toml) the same deck runs a second time with 90 mV of RF and 5 us of settling, because the large IF moves the IF mean and the servo takes longer to bring it back (the window drifted by -0.08 mV at tt).

It then compiles the model with OpenVAF, runs it at 1 mV RF and searches the 1 dB compression point, and prints model.gain_db, model.gain_error_db (model less transistors), model.p1db_mv and every parameter, each with its source. At the large-signal corners it also runs the model at 90 mV and prints the figures of the section "Large-signal rows". Once the IF reaches the knees its mean moves, and the servo brings the transistors' mean back to mid-supply. A model run whose IF mean ends more than 1 mV from mid-supply is therefore run again with its hold moved, by the unclipped slope first and then by the secant through the last two runs. At 1 mV no run needs it, and a level near the compression point takes two or three runs. The model runs take a 5 ps step: at 25 ps the gain read 0.18 dB low against 2.5 ps, at 5 ps 0.006 dB (model at the tt parameters, plain ngspice runs of the model deck, not kept).

## Agreement

Model bench at the five CI corners, extracted core (ptat_ref and dc_servo schematic), in `signoff run signoff/mixer.toml --release` on commit afc3cc4, after the bias rework and before the IF limit:

| Corner | n | I_tot, uA | LO per gate, mV | cm 866 MHz, mV | R_IF, kohm | C_IF, fF | model, dB | transistors, dB | error, dB | P1dB (model), mV |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.51 | 79.7 | 159.8 | 9.8 | 42.3 | 500 | 19.23 | 18.88 | +0.35 | 147 |
| ss_cold | 2.48 | 56.5 | 114.5 | 11.1 | 47.3 | 494 | 19.90 | 19.63 | +0.27 | 108 |
| ff_hot | 2.85 | 108.3 | 212.5 | 9.3 | 35.2 | 528 | 16.63 | 15.77 | +0.85 | 211 |
| slown_fastp_hot | 2.49 | 106.4 | 189.0 | 9.3 | 35.2 | 523 | 18.54 | 18.19 | +0.35 | 175 |
| ff_hot_high_rc | 2.61 | 81.0 | 155.5 | 8.9 | 47.6 | 529 | 16.84 | 16.48 | +0.36 | 171 |

C_IF is about 75 fF smaller than before the rework (576 fF at tt on commit aab425a), because the halves' gate is now held by its filter capacitor, and their drain-gate coupling no longer comes back to IFI through the mirror. The error grew by 0.05 to 0.18 dB at every corner, and 0.15 dB of the 1 dB limit is left at ff_hot.

With the IF limited at its knees the small-signal figures barely move. The model bench at the five CI corners, extracted core, gives the table below: tt from `make model` on commit 2e15fde, the others from `signoff sim signoff/mixer.toml model --corner ss_cold,ff_hot,slown_fastp_hot,ff_hot_high_rc --samples 0` on commit 5000fbb. The bench differs between the two commits only in how a failed large-signal run is reported, and 5000fbb gave the same figures at tt.

| Corner | vkload, mV | vkcore, mV | model, dB | transistors, dB | error, dB | error without the limit, dB | P1dB (model), mV |
|---|---|---|---|---|---|---|---|
| tt | 97.2 | 116.2 | 19.23 | 18.88 | +0.344 | +0.347 | 62.6 |
| ss_cold | 75.2 | 90.3 | 19.90 | 19.63 | +0.267 | +0.267 | 63.5 |
| ff_hot | 116.5 | 163.8 | 16.62 | 15.77 | +0.843 | +0.853 | 71.6 |
| slown_fastp_hot | 118.8 | 141.5 | 18.53 | 18.19 | +0.337 | +0.355 | 48.4 |
| ff_hot_high_rc | 102.0 | 162.3 | 16.84 | 16.48 | +0.354 | +0.358 | 73.0 |

The column without the limit is the same model run on the same block parameters with both knees at 0.1 mV (model runs of the bench's own functions, not kept). The limit lowers the model's small-signal gain by 0.000 to 0.017 dB, most at slown_fastp_hot, where the supply is 1.7 V and the core's knee is wide. The other parameters are those of the table above within its last digit.

The transistor gains agree with the mixer bench's in the same run within 0.002 dB. The model reads high at every corner and meets model_agreement (1 dB), and the 0.5 dB aim is missed at ff_hot. Two effects add. The exponential law overstates the pair's second harmonic once the LO crest reaches moderate inversion, which is worst at ff_hot with 213 mV per gate. The block run also holds IFI with an ideal source, and at tt the same core with IFI free (VB held) gives 0.18 dB less than the held-IFI figures predict (extracted core, a plain ngspice run of the block deck with IFI left free, not kept), which we put down to the 433 and 866 MHz ripple on IFI that the source shorts. The model is less exact at a low LO. In a copy with the driver's reference mirror at half its width (84 mV per gate at tt) it read 1.6 dB above the transistors (signoff sim of the model bench at tt in the patched copy, extracted core, with the 100 kHz hold of the list below).

## IF headroom

On the transistors the IF cannot swing to the rails. The load's PMOS halves leave saturation as the IF nears VDD, the cascoded core as it nears VSS, and each side loses a few percent of its current long before it stops. Because the loss is a share of the whole current, a few percent of I_tot at the IF's peaks is a large share of the signal current there (about 16 uA at 80 mV of RF at tt), so the gain compresses well before the IF clips. Before the limit the model's IF had no bound at all, and at its reported compression points (107 to 208 mV of RF, release run of afc3cc4) it swung 0.95 to 1.30 V peak around mid-supply (note "Model IF without headroom").

The model now takes each side as a device in weak inversion leaving saturation, with its own knee voltage V_k in place of V_T:

- the load delivers I_tot (1 - exp(-(VDD - V_IF) / vkload)),
- the pair's current I_1 + I_2 is multiplied by 1 - exp(-V_IF / vkcore).

VDD is twice the mid terminal and every terminal is referred to VSS. R_IF comes from a probe at mid-supply, which already includes the slope of both laws there, so that slope is taken out of the linear term. The pair's instantaneous current is limited, so the 866 MHz pulses lose current at the IF's troughs as the circuit's do.

The knees come from headroom.sp on the drawn core at the same corner. IFI is ramped through every level once falling and once rising at 4 V/us with the LO running, and the mean current over one LO period of the two passes is averaged, which cancels IFI's own charging current (2 V/us moved the knees by under 0.5 % at tt). The run with VB at 0 gives the load alone, and the run with VB at the bias for I_tot less it gives the core. Each current is taken as a share of its straight line, fitted over the fifth of VDD beyond mid-supply on the side away from its rail, where that side is deep in saturation. V_k is the least-squares fit of -ln(1 - share) = V_DS / V_k where the share lies between 0.1 and 0.95. The bench prints both knees, the IF at which each side has lost half its current, and the largest departure of the law from the sweep over the fit (0.04 to 0.10 of I_tot over the CI corners). At tt the load halves at an IF of 1.715 V and the core at 0.064 V. From 0.2 to 0.5 V of headroom the law follows the sweep within 0.015 of I_tot on both sides, where the compression near 1 dB is decided. Closer to the rails it gives the load up to 0.08 of I_tot too much (at 50 mV from VDD) and the core up to 0.07 too little (at 50 mV from VSS).

The limit was checked against the transistors' large-signal record at tt (note "Large-signal record", make large-signal on 5000fbb, cold start, extracted core). The compression against 1 mV at 10, 20, 40 and 80 mV of RF is 0.02, 0.07, 0.26 and 1.45 dB on the transistors and 0.02, 0.07, 0.34 and 1.74 dB on the model (note "Model sweeps at tt", make sweep on 2e15fde). The model's 1 dB point is 62.6 mV, and the transistors' lies between 40 and 80 mV, near 69 mV on the power law through the 40 and 80 mV points. At ss_cold the transistors compress by 0.29 dB at 40 mV and 1.71 dB at 80 mV, and the model's 1 dB point there is 63.5 mV. The model thus compresses a little early, by about 0.3 dB at 80 to 90 mV at tt. At 90 mV, where the model bench compares them, the transistors' IF spans 0.333 to 1.534 V and the model's 0.273 to 1.516 V (model bench at tt, 2e15fde). Two things of the circuit are outside the held sweep. IFI carries about 0.1 V of 866 MHz ripple (0.796 to 0.988 V at 1 mV of RF at tt in the record), which the ideal source removes, and the servo's slew assist turns on once IFI falls below about 0.35 to 0.6 V. At 80 mV the IFI troughs reach 0.24 V at tt and 0.20 V at ss_cold, where the IF mean moved to +44.8 mV (note "IF DC at a large RF").

## Large-signal rows

The row model_large_signal holds the model's HI gain less the transistors' at 90 mV of open-circuit RF at tt within 1 dB, and model_large_signal_depth holds the transistors' own compression there, against their 1 mV gain in the same bench run, to at least 1 dB, so that the point keeps testing the knees. At 40 mV both compress by only a few tenths of a dB.

| Figure at tt, 90 mV | Model | Transistors |
|---|---|---|
| HI gain, dB | 17.02 | 16.99 |
| Compression against 1 mV, dB | 2.21 | 1.89 |
| IF minimum and maximum, V | 0.273, 1.516 | 0.333, 1.534 |
| IF DC less VDD / 2, mV | within 1 (hold corrected) | +12.0 |

Model bench at tt on commit 2e15fde through `make model`, extracted core. The error is +0.03 dB, where the small-signal error is +0.34 dB, because the model compresses 0.31 dB more than the transistors at this level. The transistors' window drifted by -0.17 mV.

signoff run schedules a bench at the corners of its rows, and a figure that a command prints at some corners only serves a row at those corners (shown on a scratch configuration under build/). A separate command bench with these rows at tt would run at tt alone, but benches share no results, so it would repeat the block runs (about 60 s of CPU) and the 1 mV transistor run (about 60 s) for the compression. The model bench runs at every corner for model_agreement anyway, so the comparison sits inside it and runs only at the corners listed in its command, which must match the rows' corners. A row at a corner that the command does not list reads no figure and fails.

CPU time per model bench run, from the runs above on a shared machine: the large-signal transistor run takes 52 to 72 s of ngspice analysis time and the model at 90 mV three runs of about 4 s, at tt only. The headroom sweep takes 13 to 20 s at every corner, and the P1dB search now takes two or three model runs a level, about 20 s more. The model bench took 233 to 252 s at tt against 140 s before the limit, and 173 to 195 s at the other corners with three runs at a time, so CI gains about 2 minutes of CPU at tt and about 45 s at each other corner.

## Attempts that were dropped

- n as the slope between two biases 60 mV apart (the shm_core bench's method) gave errors, model less transistors on the extracted core through signoff sim at the five CI corners, of -0.50 (tt), +0.69 (ss_cold), -1.44 (ff_hot), -1.07 (slown_fastp_hot) and +0.28 dB (ff_hot_high_rc). The slope over 65 to 156 uA is not the slope at I_tot, and the definition asks for the latter.
- Adding the driver's third harmonic at the gates (10 to 16 mV, about -100 degrees) as a further drive moved the model 0.12 to 0.38 dB further from the transistors at every corner but ff_hot, where it came 0.07 dB closer (model runs on the block results of the same signoff sim runs, with the 100 kHz hold), so the drive keeps the fundamental and the common-mode tone.
- A square law for the load's knee (the halves sit near an inversion coefficient of 30) fitted the sweep within 0.03 of I_tot from the knee to the rail, but a square law reaches full current at V_DSAT, and the sweep at tt still lost 2.3 % of the load's current 0.3 V below VDD. That tail sets the compression near 1 dB: in a quasi-static estimate at tt with the swept curves themselves, laws fitted at the half-current points alone gave 0.66 dB at 80 mV where the swept curves gave 1.24 dB (Python estimate on the held-IFI sweep, not kept). Fitted over the whole knee, one exponential law a side gave 1.40 dB, so both sides take it.
- A hold that crossed over at 100 kHz took part in the IF. It added 0.14 dB at 2 MHz against the closed form of the equations, while the real servo's loop gain at 2 MHz is about -48 dB (a copy of the servo_loop deck that also reads the loop gain at 2 MHz, through signoff sim at tt in the HI range, extracted core, not kept). The hold now crosses over at 1 kHz and each run starts it at the bias that its drive needs.

## Limits of the model

- The RF path is a flat k_RF. The RF input network's response away from 868 MHz is left out.
- The load is one pole fitted at 2 MHz, so products far above the IF are the model's, not the circuit's.
- The gates carry the LO fundamental and the common-mode 866 MHz only. The servo's offset and the LO start are not modelled.
- The knees come from the HI range. In the LO range one half carries I_tot, and the load's knee would differ.
- The knees are those of a held IFI, without its 866 MHz ripple and without the slew assist (section "IF headroom").
- The second-order response (IM2) and the third-order intercept are the model's alone. No transistor run checks them.
