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
     - The model takes n as the large-signal slope with the LO running, which the shm_core bench prints as n_slope.
     - row model_agreement, pending until the model is built.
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
     - An analog configuration for mixer_core that runs the mixer bench on the extracted core in both ranges at every corner.
     - listed in signoff/pending until the core is drawn; both gain rows count as schematic figures until then.
