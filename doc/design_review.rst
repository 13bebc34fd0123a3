Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. Each finding below was worked as a concrete case, and the plan was fixed before the first circuit. Cases found later, by simulation or by a second reading of the plan, are added at the end of the table with the same columns. Row names are those of signoff/mixer.limits.toml and signoff/mixer.toml.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The LO crest of a 40 to 50 um core at 100 uA reaches an inversion coefficient of 1.1 to 1.6, and with the core's own output resistance the HI gain falls to about 11 dB.
     - serious
     - I_tot of 60 uA HI and 30 uA LO, a cascode above the summed drains, a split load resistor and a second IF filter section.
     - rows function_typ, gain_hi and gain_lo (mixer bench, every corner); the shm_core block bench prints g_mix, crest_ic and r_if_kohm.
   * - R_REF sized with n V_T ln K would give 3.8 uA where 5 uA is needed, and every PTAT current with it.
     - serious
     - R_REF is sized for 5 uA at 27 C. The kit's model gives 1.37 V_T ln 8 / R_REF rather than V_T ln 8 / R_REF, so R_REF is 14.6 kohm, not 10.8 kohm (design note "R_REF law on this kit").
     - rows startup_current, startup_fast and startup_slow (startup bench, iref_ua at every corner).
   * - An exponential-law model with the subthreshold slope reads the HI gain 6 to 7 dB high.
     - serious
     - The model takes n as the large-signal slope with the LO running, I_tot / (V_T dI_mean / dV_B) at I_tot, from the drawn core's block runs at each corner (model note "Verilog-A model notes").
     - row model_agreement (model bench, every CI corner): the model reads 0.09 to 0.80 dB above the extracted-core transistors in the release run of aab425a; row model_function_typ at tt.
   * - After LO start the servo must lower VB by 70 to 150 mV, and a plain weak-inversion OTA needs about 60 us, which puts the mixer bench over its CPU budget.
     - serious
     - A degenerated lvt input pair (D of about 10) slews at about 10 mV/us with IFI at VSS. The mixer post script fails a window whose IF mean drifts by more than 1 mV between its halves.
     - the drift check in every mixer run; the analysis time printed by each mixer run as analysis_s; the recovery bench at ss_cold and ff_hot (outside CI), where the LO start settles in 9.4 to 13.0 us.
   * - A pfet_01v8 OTA pair at ss_cold leaves its tail about 7 nA of headroom current.
     - serious
     - pfet_01v8_lvt input pair with long tails in strong inversion.
     - row servo_phase_margin at ss_cold; the servo_loop bench prints ota_idd_ua and ota_tail_room_v.
   * - A bypassed mid-supply node inside the servo loop cuts the LO-range phase margin to 38 to 43 degrees.
     - serious
     - R_LU to VDD and R_LD to VSS, with no bypassed node in the loop.
     - row servo_phase_margin in both ranges at every corner.
   * - The short core devices' output resistance cuts R_IF by about 2.7 dB.
     - minor
     - the cascode of the first finding.
     - r_if_kohm in the shm_core block bench.
   * - The driver's common-source ripple puts 8 to 13 mV of common-mode 866 MHz on both gates.
     - minor
     - small common-source node; the tone is reported and goes to the model.
     - cm866_mv in the lo_driver block bench; row model_agreement.
   * - x follows I_TAIL / C and could fall under 3.5.
     - minor
     - I_TAIL of 32 x I_LO. The lowest x turned out to be at ff_hot, where the tail mirror gives 30.5 x I_LO.
     - x_lo in the lo_driver and shm_core block benches at every corner.
   * - A MODE change steps the PMOS current by half and sends IFI to a rail until the servo catches up.
     - minor
     - as the fourth and fifth findings.
     - the recovery bench (LO start, both MODE changes) and the powerup bench at ss_cold and ff_hot, outside CI. Power-up takes up to 97 us at ss_cold and stays listed in signoff/pending.
   * - With a 40 kohm IF load the simulated HI gain at typical was 11.7 dB, under the 12 dB limit before any extraction loss.
     - serious
     - R_LU and R_LD of 160 kohm each (R_IF of about 79 kohm) and a 30 um core (design note "HI gain with a 40 kohm IF load").
     - rows function_typ, gain_hi and gain_lo.
   * - Tail or mirror mismatch in the degenerated OTA becomes IF DC error multiplied by the degeneration, and the if_dc row has no mismatch samples.
     - serious
     - Degeneration of about 10 rather than 70, tails and mirror long and in strong inversion. The estimated offset sigma is 4.2 mV.
     - project row if_dc_mismatch (if_dc_mv over the 20 mismatch samples, HI range).
   * - The gain rows hold on the extracted core, but a configuration of kind models judges the schematic, so a drawn core with heavier gate wiring could pass unseen.
     - serious
     - mixer_core is drawn (layout/mixer_core.tcl) and signoff/mixer.toml lists it with its layout, so every whole-mixer bench runs the extracted core. signoff/mixer_core.toml (kind analog) holds its DRC, LVS and one row on the drawn block.
     - rows gain_hi, gain_lo, lo_feedthrough and if_dc on the extracted core at every corner; row core_lo_amp and the drc and lvs checks of signoff/mixer_core.toml.

Review of the first whole circuit
---------------------------------

The landed circuit was read as netlists and waveforms and run on the schematic at the CI corners and at crossings. The plan that answered it was then read by a reviewer who had only the specification and the changed plan, and the changes made while building it by a second one. Their findings are the last rows.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - With slow NMOS and fast PMOS (the kit's fs section), 85 C, 1.7 V, resistors low and capacitors high, the mixer bench fails its drift check in both ranges. IF is still at 0.16 to 0.26 V 16 to 18 us after the LO starts, because the OTA slews VB at about 10 mV/us and the VB step grows when hot.
     - serious
     - A slew assist in dc_servo that is off near balance. Below about 0.35 to 0.6 V of IFI a detector turns on a sink on the compensation node and shorts the servo's output filter while it acts. The crossing is kept in CI as slown_fastp_hot.
     - the mixer bench's drift check at slown_fastp_hot in CI; the recovery bench at every CI corner (make recovery); make crossings, which also runs fastn_slowp_hot.
   * - The first IF pole is near 2.5 to 3.5 MHz. HI gain at IF 1.5, 2 and 2.5 MHz is 20.1, 19.1 and 18.3 dB at tt, a tilt of 1.8 dB.
     - serious
     - No C_S or C_F, R_F of 9.4 kohm, R_LU and R_LD of 94 kohm, a 10 um cascode. The DC servo's residual loop gain at the IF, which lags by up to 180 degrees there, added 0.2 dB of tilt. R_B went to 35 kohm (17.5 kohm since the noise rework below), an RC section at the OTA output puts a pole near 400 kHz in the loop, and the HI-range loop crossover is lower (design note "IF band tilt").
     - the mixer bench's three RF tones and project row if_flatness in both ranges at every CI corner, and in make crossings.
   * - Bare make runs the 15-minute recovery target.
     - minor
     - The first target prints the targets and their CPU times.
     - read in the Makefile.
   * - Notes disagree with the circuit or each other (ILO pin, ISV pin at ss_cold, VB at ff_hot, R_LU, R_LD and R_B, the range switch drop).
     - minor
     - The notes were rewritten from named runs. The benches now print what the notes quote.
     - vtail_v (the pin was ilo_pin_v before the tail's reference moved into ptat_ref), ild_pin_v and isv_pin_v in the startup bench, vb_v in the mixer bench (printed by its meas line), each at every corner.
   * - Mirror pairs across the kit's bins: XMREF and XMTAIL, XMR and XTA or XTB, XM4 and XMVP. The LO tail gives 30.5 to 32.8 times I_LO.
     - minor
     - Every ratioed device is its unit finger with m = N and mult = N, so reference and copy get the same threshold shift. XMVP is now a copy of XM4 (design note "Finger counts and the kit's threshold shift").
     - tail_ratio in the lo_driver bench, half_ratio in the shm_core bench, ota_tail_ratio and vcas_ratio in the servo_loop bench, at every corner they run.
   * - Review of the changed plan: with R_LU and R_LD of 110 kohm the IF tilt in the LO range with resistors high is 0.47 to 0.51 dB, and the first circuit's tilt held 0.5 dB that the load network alone does not explain.
     - serious
     - The unexplained part is the servo loop's residue at the IF (previous rows). R_LU and R_LD are 94 kohm. ss_cold has resistors and capacitors high.
     - row if_flatness at ss_cold and ff_hot_high_rc (both with resistors high); ss_cold_1v9 in make crossings.
   * - Review of the changed plan: without C_S and with 8 kohm of R_F the LO feedthrough falls by about 17 dB, to about 37 dB in the worst mismatch sample at 80 uA of core current.
     - minor
     - Accepted against the 30 dB row. The stretch row (40 dB) shows the cost.
     - rows lo_feedthrough and lo_feedthrough_stretch (20 mismatch samples, HI, extracted core).
   * - Review of the changed plan: the kit's fs section is slow NMOS with fast PMOS, so the plan's fs corner was not the fast-NMOS case it named.
     - serious
     - Corners are named by their skew. Both skewed sections run hot at 1.7 V with resistors low and capacitors high; the slow-NMOS one, where the first circuit failed, is a CI corner.
     - the corner list of signoff/mixer.toml and signoff/crossings/mixer_crossings.toml; make crossings.
   * - Review of the changed plan: ngspice bins a finger by W/nf, so writing mirrors as nf fingers fixes nothing, and m without mult breaks the mismatch run (4.6 % current sigma for a 33-finger copy instead of 0.8 %).
     - minor
     - m = N with mult = N for every ratioed device.
     - the ratio figures above; the mismatch rows.
   * - Review of the changed plan: dropping the estimated wire loads at the drawn core also drops the wires outside it (IFI to the servo, the IF pin, VB).
     - minor
     - menhalflo_mixer keeps estimates for the nets outside the core.
     - row if_flatness on the extracted core.
   * - Review of the changes made while building: the down assist slews VBO at 37 to 99 mV/us, VB lags it by 15 to 40 mV through the output filter when the assist lets go, and IFI overshoots to 1.46 to 1.67 V. At the slow-NMOS hot crossing the window drift was 0.8 mV against 1 mV.
     - serious
     - XAB, an nfet_01v8 gated by DET, shorts the filter resistor while the assist is on. The recovery bench then gives IF within 20 mV of mid-supply 3.7 to 11.6 us after the LO starts at the CI corners, slowest with fast devices, hot, at 1.9 V and with resistors and capacitors high. That crossing failed the drift check with a 14 us window, so it is a CI corner (ff_hot_high_rc), and the mixer bench opens its window 18 us after the LO starts.
     - the mixer bench's drift check at every CI corner and in make crossings; the recovery bench at every CI corner.
   * - Review of the changes made while building: an up assist that read the mirror node DA engaged too late (DA has a 0.5 us time constant and needs about 4.8 us to fall to a tenth) and, at power-up, fought the down assist for 1.5 to 2.5 us.
     - serious
     - The up assist is removed. Power-up and the MODE change to HI rely on the OTA's own slew, and their times are recorded.
     - the powerup and recovery benches at every CI corner (make recovery); a power-up over 100 us is listed in signoff/pending.
   * - Review of the changes made while building: the up assist's threshold came from the tail's headroom, 1.20 to 1.65 V of IFI over the corners, above the highest IFI with the core off at one of them.
     - minor
     - Removed with the up assist.
     - as the previous row.
   * - Building the model: n taken as the slope between two biases 60 mV apart (the shm_core bench's method) left the model 1.44 dB under the transistors at ff_hot and 1.07 dB under at slown_fastp_hot, and 0.69 dB over at ss_cold.
     - serious
     - n is the local slope 5 mV either side of the bias that gives I_tot with the LO running, as its definition asks.
     - row model_agreement at every CI corner.
   * - Building the model: a hold that crossed over at 100 kHz took part in the IF and added 0.14 dB at 2 MHz, where the real servo's loop gain is about -48 dB.
     - minor
     - The hold crosses over at 1 kHz, and each model run starts it at the bias that its drive needs.
     - tests/test_model_bench.py holds the model to its closed form (g_mix = I_tot / (n V_T) I2(x) / I0(x) into R_IF and C_IF) within 0.02 dB.
   * - Building the model: started cold, the transistor mixer needs 18 us of servo settling per corner, about 150 s of CPU each, which with the model bench's block runs would put CI over its budget.
     - minor
     - The model bench starts VB, the compensation node, IFI and the driver outputs at the values that its block run found, and opens its 2 us window after 6 us. The drift check of the mixer bench still applies, and the gains agree with the mixer bench's within 0.02 dB.
     - the model bench's printed mixer_gain_db and mixer_if_drift_mv at every CI corner.
   * - Planted circuit faults: the LO driver's reference mirror in ptat_ref written with L = 8 um (39 mV per gate at tt), and the servo's output filter resistor written with L = 375 um for 37.5 um.
     - test
     - The first moves the model's LO parameter and its gain (8.8 dB at tt on the released design, model bench through signoff sim in a patched copy); the second cuts the phase margin to 34 to 39 degrees (servo_loop bench through signoff sim at tt, ss_cold and ff_hot in a patched copy, schematic). The earlier second fault, C_C written with m = 2, no longer fails the margin since C_X is 8.5 pF (54 to 60 degrees at the five CI corners, schematic), so it was replaced.
     - [[fault]] entries of signoff/mixer.toml: rows model_function_typ (model bench) and servo_phase_margin (servo_loop bench).
   * - The IP has no clocked logic (MODE is a static pin), so there is no RTL, no logic bench and no OpenROAD flow to review.
     - none
     - Nothing to build.
     - none needed.

Review of the released design and the quiet bias
------------------------------------------------

The released design was read as netlists, benches and records, with ``.noise`` and large-signal runs beside the project's benches. The bias rework that answers it was then read by a reviewer who had only the specification, the changed plan and the changed circuit, and who ran the schematic blocks at the CI corners and at five further crossings. Rows for the large-signal findings come with that work.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Bias noise sets a double-sideband noise figure near 42 dB: 6.75 uV/sqrt(Hz) at the IF pin at 2 MHz on the LO-off ``.noise`` run (extracted core, tt, HI), mostly the LO tail's one-finger reference copied 33 times into the tail and the beta multiplier's devices through I_LD and I_LO.
     - serious
     - The tail's reference diode sits in ptat_ref behind 1 Mohm and about 8 pF (corner near 20 kHz), and the filtered VTAIL drives the tail. The load halves' gate PG is filtered from their reference the same way, with the capacitor to VDD, and so is VCAS. R_X is a quarter of its old value and R_B half (note "Noise").
     - project row if_noise (noise bench, every CI corner, HI): 876 to 950 nV/sqrt(Hz), a double-sideband noise figure of 24.2 to 28.0 dB, in the release run of afc3cc4 (extracted core, estimate).
   * - The servo_loop bench breaks the loop with the LO off, where the core's transconductance is about 1.7 times that with the LO running, so the printed crossover is not the operating one. The core_lo bench fed ILO and ILD from ideal sources, ILD at 5 uA. The ota bench kept an old R_B, notes kept figures from before the rework, a failure note named a removed device, and the README called if_flatness binding.
     - minor
     - The servo notes say what the LO-off loop figure means. core_lo takes VTAIL, ILD and VCAS from ptat_ref. The ota bench's R_B follows the core's (17.5 kohm). The notes were mended from named runs. vb_v is printed by the mixer bench's meas line.
     - row core_lo_amp (signoff/mixer_core.toml); the servo_loop and ota benches; the notes.
   * - A 20 kHz RC in VB would sit inside the servo loop, which crosses at 57 to 118 kHz, and leave 14 to 23 degrees of margin.
     - serious
     - VB takes no such filter. R_X's noise is cut by R_X of 37.5 kohm with C_X of 8.5 pF at the old pole.
     - row servo_phase_margin in both ranges at every CI corner.
   * - The LO-off run cannot judge the noise alone: with the LO running, a tail current also moves the LO amplitude and the mean core current.
     - serious
     - The noise bench injects tones at VTAIL, IFI and VB with the LO running and scales the sources of each path by its transfer against the LO-off one. With R_B at 17.5 kohm the common-mode path of the tail is mostly shunted, so its LO-running transfer exceeds the LO-off one (ratio_tail 2.07 at tt on the schematic, 0.95 to 1.75 over the CI corners on the extracted core in the release run of afc3cc4), where the released design had a third.
     - row if_noise; ratio_tail, ratio_load and ratio_vb printed at every CI corner.
   * - C_X adds to C_C at the loop's frequencies, so the servo's crossover fell by about 14 % and the mixer bench failed its drift check at ff_hot_high_rc in HI (2.15 mV against 1 mV, schematic).
     - serious
     - C_C is 18 plates instead of 22, so C_C and C_X together keep the old 41 pF (design note "Servo filter capacitance in the loop").
     - the mixer bench's drift check at ff_hot_high_rc; row servo_phase_margin.
   * - Power-up at ss_cold does not settle within the powerup bench's 100 us. VB rises at the OTA's own slew, about 15 % slower with C_X in the loop, and the bias filters add a tail of about 18 us at ff_hot_high_rc.
     - moderate
     - None yet. An upward assist or a preset of VB comes with power-down, whose wake-up row needs it (the filters are bypassed while the IP wakes).
     - the powerup bench (make recovery); servo_recovery in signoff/pending.
   * - The startup bench read I_REF alone and ended 20 us after the ramp, when VTAIL and VCAS were still 40 and 120 mV short.
     - minor
     - The bench runs 100 us past the ramp and prints vtail_settle_us and vcas_settle_us (within 1 mV).
     - the startup bench at every CI corner.
   * - The LO-off transfer of VTAIL rises by about 10 % from 1.5 to 2 MHz, so a tail tone at 1.5 MHz overstated the tail's scaling at 2 MHz by about 13 %.
     - minor
     - The tail's tone is at 2 MHz, the load's at 1.5 MHz and VB's at 2.5 MHz, where their ratios are flat. Doubling the three tones moved the ratios by under 0.3 % (tt, schematic).
     - the noise bench's printed ratios; tests/test_noise_bench.py.
   * - The 750 nV/sqrt(Hz) aim is out of reach by bias filtering alone: M1, M2 and the two R_B give 848 nV/sqrt(Hz) on the LO-off run at tt (schematic), M1 and M2 mostly 1/f.
     - minor
     - None. The row holds 1500 nV/sqrt(Hz); the aim stays listed as missed with its best figure.
     - row if_noise; if_noise_aim in signoff/pending.
   * - Supply ripple at 2 MHz reaches the IF pin amplified, +16.8 dB at tt and +17.8 dB at ss_cold with the LO off, through VB (79 mV/V at VB), not through the filtered nodes.
     - moderate
     - None yet, and no bench measures it.
     - supply_rejection in signoff/pending.
   * - Building the quiet bias: the change to the HI range takes 10.2 to 15.2 us, against 7.0 to 14.0 us before, and twice as long at ff_hot (14.5 against 7.0 us, make recovery on afc3cc4, extracted core). The range switch kicks PG by about 4.5 mV, and the kick now decays with the gate filter's 8 us.
     - minor
     - None; no limit applies. The bypass that power-down needs for its filters could also act at a MODE change.
     - the recovery bench at every CI corner (make recovery).
   * - Review of the released design: the model's IF had no limit. At its compression points (107 to 208 mV of RF) it swung 0.95 to 1.30 V peak, past both rails, while the transistors compress by 1.45 dB at tt and 1.71 dB at ss_cold with 80 mV, so the datasheet's compression and intercept were the pair's. The records lacked the second-order response.
     - serious
     - The model multiplies the load's and the pair's currents by 1 - exp(-V_DS / V_k), with both knees fitted to a held-IFI sweep of the drawn core at each corner in the model bench (model note "Verilog-A model notes", failure note "Model IF without headroom"). At tt and 90 mV it reads 0.03 dB above the transistors, which compress by 1.89 dB there. make sweep records IM2 at the IF from tones 2 MHz apart, 22 dB under the wanted response at 10 mV per tone (IIP2 125 mV).
     - rows model_large_signal and model_large_signal_depth (model bench at tt, 90 mV); make large-signal (note "Large-signal record"); make sweep.

Large signals and the faster servo
----------------------------------

The findings on large signals and on CI's CPU time were answered by a redesigned servo (design note "dc_servo design notes"), a mixer bench that carries the IF response tones, and a model with IF headroom. The redesigned servo was then read by a reviewer who had only the specification, the changed plan and the servo's netlist. Rows for the model's headroom are in the section above.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The slew assist's detector read IFI itself, so the troughs of a large IF could trip it: at ss_cold in HI, 40 mV of RF moved the IF DC by -9.8 mV and 80 mV by +44.8 mV.
     - moderate
     - The assist acts only after IFI has stayed below its threshold for about 1 us (a one-sided filter on its own node, emptied at once when IFI rises). The same -10 mV shift remained with the assist held off, because the servo's OTA rectified the IF swing; an input filter of 2 Mohm cut it (failure note "IF DC at a large RF from the servo OTA"). 40 mV of RF then moves the IF DC by -1.2 mV at ss_cold and +2.3 mV at tt, and 80 mV by -5.9 and +5.4 mV (make large-signal on b95c392).
     - make large-signal (1 to 80 mV at tt and ss_cold, IF DC and extremes); make recovery with 40 mV of RF at ss_cold and ff_hot_high_rc.
   * - A plain RC at the assist's detector would release it 0.5 to 1.1 us late and drive VB 10 to 100 mV past balance.
     - serious
     - The filter is one-sided: a 0.36 uA unit charges 0.43 pF while IFI is low, and an nfet empties it within nanoseconds when IFI rises, and EN drives XAS and XAB together through two inverters. A capacitor on the detector node itself let XAS act long before XAB and overshot IF by 180 to 340 mV (failure note "Slew assist release and overshoot"). A comparator against 0.4 VDD replaces the single-nfet threshold, which released at 0.35 V when hot.
     - make recovery (LO start and both MODE changes at the CI corners in both ranges, with and without 40 mV of RF); the mixer bench's drift check at every CI corner.
   * - CI's CPU budget did not add up: the mixer benches settled for 18 us of every 20 us, the IF response ran as its own bench, and at ff_hot_high_rc a window 2.4 us after the 20 mV point still drifted by 1.25 mV.
     - serious
     - The servo settles within 9 us (compensation of 16 pF against 41 pF, loop crossover 140 to 250 kHz with the LO off), the mixer bench carries the three IF response tones and takes one 4 us window from 10 us, and the model bench's warm transistor runs settle 3 and 5 us. The faster loop's residue at the IF tilted the band by up to 1.05 dB until the output filter's pole was moved to about 700 kHz (failure note "IF band tilt from a faster servo").
     - the mixer bench's drift check at 10 to 14 us at every CI corner; row if_flatness; row servo_phase_margin with the loop counted as it runs; the CPU time in the CI log. A clean clone of 3c66d9e took 25 min 20 s on 8 cores and 129.4 min of user and 1.9 min of system CPU, against 133.9 and 1.5 min before: the 100 minutes aimed at were not reached. The mixer runs took 74.7 min of ngspice analysis; the servo's detector doubled the servo's device count, which costs about 26 % more per time point (tt, 3 runs side by side), and the model and servo_loop benches grew.
   * - The faster servo's residue at 2 MHz takes up to about 0.13 dB off the transistors' gain at ff_hot, which the model's load did not see, and the model then read 0.98 dB above the transistors there, against the 1 dB of model_agreement.
     - serious
     - The model bench counts the servo's loop gain at 2 MHz (LO-off AC, scaled to the LO running) in R_IF and C_IF (model note "Verilog-A model notes"). The error at ff_hot returned to +0.87 dB (model bench, lab run).
     - row model_agreement at every CI corner.
   * - Building the redesigned servo: with 20 mV of RF the IF troughs graze the assist's threshold, and the IF mean kept swinging by 4 to 5 mV with a period of about 3 us at tt, so the large-signal record's 20 mV runs failed the drift check, while 40 and 80 mV did not.
     - moderate
     - The detector's inverter load and the timer's source, both mirror units on ISV, went in and out of saturation and moved ISV, which biases the OTA's tails. The load is now a weak pfet with its gate on VSS, and an nfet takes the timer unit's current while the filter rests (failure note "IF wobble when the IF troughs graze the assist's threshold").
     - make large-signal at 10, 20, 40 and 80 mV at tt and ss_cold.
   * - Review of the redesigned servo, with a behavioural stand-in for the core at the top of its transconductance (1.5 mS with the LO running): the assist fires again on the loop's own undershoot after an upward move (MODE from LO to HI, power-up), and at ss -40 C it kept firing every 2.85 us.
     - serious in the stand-in
     - On the transistors the assist fires once per LO start at every CI corner in both ranges (LO-start lab runs, EN counted), once more about 4.5 us after the change from LO to HI at ss_cold, and once at the end of power-up at ss_cold; every recovery ends settled (make recovery on 7c35dd8). The core's transconductance with the LO running is 0.57 to 1.39 mS at the CI corners (servo_loop bench, release run of 28345c7), highest at slown_fastp_hot in HI, where the LO start also fires the assist once. No hold-off was added; a core with more transconductance would need one.
     - make recovery (LO start, both MODE changes, power-up) at the CI corners; the mixer bench's drift check.
   * - The same review: in the stand-in the IF missed 3 mV at 9 us at tt and ff_hot_high_rc in HI (13.7 and 19.1 mV), the window halves differed by 1.2 mV, and the loop kept 40 to 45 degrees with the LO off.
     - serious in the stand-in
     - Not seen on the transistors: the LO start settles within 3 mV of its final level in 5.6 to 8.7 us (make recovery on 7c35dd8), the mixer window drifts by at most 0.25 mV, and the servo_loop bench gives 49.8 to 59.8 degrees with the LO off (release run of 28345c7). The review's loop adds a 2 pF gate load and the higher transconductance.
     - row servo_phase_margin (both margins, every CI corner, both ranges); the mixer bench's drift check; make recovery.
   * - The same review: the OTA's mirror loses accuracy when VB is low, so at ff_hot with VB at 0.2 to 0.3 V the IF offset grows to -14 to -27 mV, and -45 to -52 mV in the worst of 40 mismatch samples.
     - moderate
     - None. VB sits at 0.44 to 0.68 V at the CI corners with the LO running (mixer bench, vb_v, release run of 28345c7), where the review gives -4 to -6 mV; the IF DC over mismatch is held at tt only, as the specification's mismatch run is.
     - row if_dc at every CI corner; row if_dc_mismatch at tt.
   * - The same review: at an IF of 1.5 MHz the input filter passes more of a large swing, and in the stand-in 40 mV of RF moved the IF DC by -12.5 mV at ss_cold.
     - moderate in the stand-in
     - On the transistors 40 mV of RF at 867.5 MHz (IF at 1.5 MHz) moves the IF DC by -2.9 mV at ss_cold in HI, and at 868.5 MHz by +1.3 mV (lab runs, window at 10 to 14 us).
     - make large-signal (868 MHz); the lab runs are not kept.
   * - The same review: the one-sided filter waits 0.5 to 0.93 us, not about 1 us.
     - minor
     - The notes give the measured wait, 0.4 us at ff_hot to 1.0 us at ss_cold (LO-start lab runs). A 2 MHz IF's troughs are rejected with margin; an IF below about 1 MHz could trip it at the hot corners.
     - make large-signal; make recovery with 40 mV of RF.

Quadrature pair
---------------

The quadrature version, menhalflo_iq, was planned against the findings below (design note "Quadrature mixer"). After it was built, a reviewer who had only the specification, the changed plan and the built circuit read it again; those findings follow the plan's. Rows named here are the quadrature rows of signoff/mixer.toml.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The LO amplitude at the gates spreads by 6.2 % (sigma) in the single mixer's mismatch run, 5.4 % of it from inside the driver, and two drivers with their own reference diodes give about 0.6 dB of Q/I gain spread and about 22 dB of image rejection in the worst of 20 samples.
     - serious
     - Both drivers' tails sit on ptat_ref's one filtered VTAIL. Over 10 mismatch samples at tt the gain ratio spreads by 0.114 dB (sigma), -0.146 and +0.162 dB in the outermost samples, with the RF stages on one replica (iq bench on 7aacdac); with a replica for each stage it was 0.21 dB (make mc-iq on 2f1bf53).
     - row iq_image_rejection (10 samples at tt); row iq_gain_ratio at every CI corner.
   * - The CPU budget did not add up with the quadrature rows, the wake-up rows and the drawn tops.
     - serious for CI
     - The quadrature rows run HI at every CI corner, LO at the three locked corners and 10 mismatch samples at tt, 18 runs in all, each from a warm start (about 4.7 us of two channels instead of about 11 us with the LO start). The CI run of 7809b26 took 21 min 53 s on 8 cores and 122.2 min of user and 1.7 min of system CPU, within the 150 minutes: 53.6 min of it in the mixer bench's ngspice analysis and 25.1 min in the iq bench's.
     - the CPU time in the CI log and the closing notes.
   * - Four C_RF on the shared pin cost about 2.2 to 2.5 dB of gain and noise figure; the quadrature pin table lacked EN.
     - minor
     - The RF stages take the C_RF off the pin: each channel reads 20.9 dB at tt against 15.7 dB with both cores on the pin and 18.6 dB for the single mixer (note "Quadrature mixer"). EN comes with power-down.
     - row iq_gain_hi at every CI corner; power-down is not built.
   * - The channels couple through the shared RF node: two single mixers on one RF pin give 5.7 degrees and 26 dB of image rejection against 0.04 degrees and 65 dB on separate sources.
     - serious
     - An RF stage per channel. The iq bench at tt in HI gave 5.85 degrees and 25.8 dB with both cores on the pin and no stages, and with the stages -0.011 dB and -0.06 degrees (61.4 dB) on the shared pin against -0.010 dB and -0.06 degrees (62.1 dB) on separate sources (note "Quadrature mixer").
     - rows iq_gain_ratio and iq_phase_error at every CI corner; row iq_image_rejection.
   * - RF stages biased by their own threshold would spread by about 8 % of current and limit the image rejection to about 25 dB in the worst of 10 samples.
     - serious
     - Each stage's current is set by 4.7 kohm of degeneration from a replica of its input device fed with IB, both stages on one replica in iq_bias, the loads are 2.85 um wide, and both channels' load halves take one gate node. Over 10 samples at tt the worst image rejection is 38.7 dB, so the 35 dB aim is met (iq bench on 7aacdac); with a replica and an 80 um2 IB copy for each stage it was 31.99 dB (make mc-iq on 2f1bf53).
     - row iq_image_rejection (10 samples at tt).
   * - Each RF stage's output follows VDD and would drive both gates in phase through C_RF, about 5 dB more supply ripple at the IF.
     - serious
     - A high-pass from the stage output to C_RF shunts the IF band to VSS: 0.81 pF into 12.9 kohm, -17.6 dB at 2 MHz for 1.2 dB at 868 MHz. With the ripple on the stage's own supply, the gate sees -43.7 to -50.7 dB of it at 2 MHz, 27 to 32 dB under the LO driver's path (rf_stage bench on 311ad0e).
     - the rf_stage bench (supply_gate_stage_db) at every CI corner; supply_rejection in signoff/pending until the supply-rejection bench runs on both tops.
   * - The quadrature current aim of 650 uA did not add up: two channels, one reference and two stages come to 765 to 790 uA.
     - moderate
     - The README and the note give each block's current at tt (747.8 uA in all, 52 uA under the 800 uA row). The 700 uA aim needs stages at about half their current.
     - row iq_idd_hi at tt; iq_idd_aim in signoff/pending.
   * - With its load on VDD an RF stage turns supply content near 866 to 870 MHz into RF at the gates; the reverse isolation through the cascode was estimated at about -70 dB by hand.
     - minor
     - The stage's reverse isolation is 57.2 to 61.0 dB from its output and 63.0 to 66.9 dB from the gate (rf_stage bench on 311ad0e), with room against the coupling that the stages remove. Supply content at the RF is not simulated.
     - the rf_stage bench at every CI corner.
   * - Review of the built quadrature mixer: the iq bench with a 3 us settle failed its drift check at ss_cold in both ranges (-1.5 and -1.8 mV) and on mismatch samples (up to -3.3 mV), so those rows gave no value. The start took its LO-running shift from a single-channel bias run, which under mismatch drew its own devices and gave 74 to 103 mV against 83.5 mV.
     - serious
     - Each channel's start comes from a held run of the quadrature mixer itself, with the same instance order and so the same draw: each VB and IFI held, the current of each held IFI at four biases with the LO running. The window opens at 2.5 us, and its halves differ by at most 0.71 mV over the CI corners and 0.67 mV over the samples (iq bench on 7aacdac). A bias run of one channel without mismatch left a sample 4.8 mV adrift at 4 us (note "Quadrature mixer", section "The iq bench").
     - the drift check in every iq run; every quadrature row at its corners and samples.
   * - The same review: the image rejection met its row by 1.8 dB (31.8 dB in the worst of 10 samples), mostly because the RF stages' currents differed by 2.4 % (sigma): each stage had its own replica on its own pfet copy, and the copies near moderate inversion differed by 1.6 %.
     - moderate
     - Both stages take VG and their cascode gate from one replica on one copy in iq_bias, so the replica's and the copy's mismatch move both stages alike. The gain ratio's sigma fell from 0.21 to 0.114 dB and the worst image rejection rose to 38.7 dB over the 10 samples (iq bench on 7aacdac).
     - row iq_image_rejection (10 samples at tt); the figures of make mc-iq in the note "Quadrature mixer".
   * - The same review: each RF stage's output follows VDD, and at IF_I the stage's path alone gives -9.7 to -16.9 dB of supply ripple at 2 MHz over the CI corners (AC at the LO-off operating point), under the planned 0 dB row but above its -20 dB aim, and it will lead once the driver's path is cut.
     - moderate
     - None yet. The stage's load can return to the VSS-referred node planned for the driver's R_D, or take a second high-pass section (about 1.2 dB of RF).
     - supply_rejection in signoff/pending, until the supply-rejection bench runs on both tops.
   * - The same review: channel Q's servo runs on 10 to 15 % less ISV than channel I's, which puts 0.12 degrees between the channels' IF at 2 MHz and slows channel Q's slew.
     - minor
     - None. The 0.12 degrees is inside the -0.06 to -0.20 degrees of phase error that the corners show, against 1.5 degrees; channel Q's LO start and recovery are not run.
     - rows iq_phase_error and iq_phase_error_lo.
   * - The same review: the rf_stage comment proposed a power-down switch in series with R_SR, which would lift VG to VDD and turn the stage fully on (183.6 uA at tt instead of 80.1 uA).
     - minor
     - The comment, now beside the replica in iq_bias, says to pull VG and VC to VSS with the copy off.
     - the power-down rows, once power-down is built.
   * - The same review: the RF stage compresses (0.27 dB at 40 mV and 1.23 dB at 90 mV of RF at the gate, LO off, tt), and no model or record covers the quadrature mixer's large signals.
     - minor
     - None yet.
     - not covered; the single mixer's large-signal record does not include the stage.
   * - The same review: the supply current spreads from 699 to 841 uA over the 10 mismatch samples (sigma 45.5 uA), because every current hangs on the one reference.
     - minor
     - None. The specification sets the supply current at typical without mismatch, which iq_idd_hi holds; the README and the note give the spread (694 to 836 uA, sigma 45 uA) beside the budget.
     - row iq_idd_hi at tt; the mismatch run's idd_ua.
   * - The same review: the balance rows covered the HI range only, though the LO range's runs at tt, ss_cold and ff_hot already give its figures.
     - minor
     - Rows iq_gain_ratio_lo and iq_phase_error_lo on those runs.
     - rows iq_gain_ratio_lo and iq_phase_error_lo.
