# Corners, crossings and recovery

CI runs the whole mixer at tt, ss_cold, ff_hot and two crossings kept as corners: slown_fastp_hot (slow NMOS with fast PMOS, 85 C, 1.7 V, resistors low and capacitors high), where the first circuit's servo failed, and ff_hot_high_rc (fast devices, 85 C, 1.9 V, resistors and capacitors high), where the LO start is slowest. The kit's fs section is slow NMOS with fast PMOS and its sf section the reverse, whatever the library's header says (nfet_01v8 5/0.15 um at 0.9 V: 166 uA in fs, 232 uA in tt, 305 uA in sf), so the corners are named by their skew.

The other crossings live in signoff/crossings/mixer_crossings.toml and run with `make crossings`, outside CI. The block and whole-mixer figures at the crossings below come from the first servo, before its redesign for a 9 us settle, and have not been run again on the redesigned servo. Every figure below comes from the schematic of ptat_ref and dc_servo with the extracted core, unless the bench instantiates the leaf blocks (lo_driver, shm_core and ota benches, schematic).

## Block benches at the crossings

From `make crossings` at the commit that added this note (signoff sim, the block benches once each at every crossing). startup uses the 1 us ramp.

| Crossing | iref_ua | settle_us | vcas_v | tail_ratio | lo_amp_mv | cm866_mv | gm_us | OTA slew at VSS (V/us) | g_mix_ms | k_rf | n_slope | r_if_lo_kohm | half_ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_1v9 | 3.82 | 1.01 | 1.155 | 31.04 | 121.9 | 8.4 | 0.350 | 0.0300 | 0.497 | 0.419 | 2.42 | 47.3 | 1.992 |
| ss_cold_low_rc | 5.04 | 1.00 | 1.166 | 30.30 | 123.6 | 8.7 | 0.467 | 0.0306 | 0.640 | 0.370 | 2.89 | 35.3 | 1.989 |
| ff_hot_1v7 | 6.54 | 1.00 | 1.167 | 31.61 | 189.2 | 6.3 | 0.411 | 0.0281 | 0.413 | 0.376 | 3.13 | 35.2 | 1.991 |
| ff_hot_high_rc | 4.95 | 1.00 | 1.154 | 32.33 | 185.3 | 4.9 | 0.312 | 0.0271 | 0.303 | 0.425 | 2.59 | 47.7 | 1.995 |
| slown_fastp_hot | 6.69 | 1.00 | 1.271 | 31.34 | 170.7 | 6.5 | 0.423 | 0.0241 | 0.551 | 0.403 | 2.67 | 35.6 | 1.991 |
| slown_fastp_cold | 3.78 | 1.01 | 1.169 | 31.09 | 136.9 | 8.7 | 0.337 | 0.0291 | 0.480 | 0.387 | 2.62 | 47.7 | 1.993 |
| fastn_slowp_hot | 6.62 | 0.99 | 1.146 | 31.53 | 171.7 | 5.7 | 0.429 | 0.0265 | 0.533 | 0.406 | 2.69 | 36.3 | 1.990 |
| fastn_slowp_cold | 3.62 | 1.01 | 1.031 | 31.14 | 136.6 | 6.1 | 0.375 | 0.0294 | 0.417 | 0.389 | 2.56 | 47.8 | 1.989 |

- Every block works at every crossing. The LO tail copies its reference 30.3 to 32.3 times, the spread following the tail's drain voltage, which the replica bias sets through res_high_po. The load halves copy their reference within 0.6 %.
- The LO at the gate, and with it g_mix, is lowest with fast devices, hot, and resistors and capacitors high (ff_hot_high_rc), where the driver's swing meets the larger C_LO.

## Whole mixer at the crossings

From the same run (mixer, if_response and servo_loop benches, both ranges, no mismatch). The mixer bench then opened its window 14 us after the LO started.

| Crossing | HI gain (dB) | LO gain (dB) | HI tilt (dB) | LO tilt (dB) | IF DC HI, LO (mV) | HI supply (uA) | phase margin HI, LO (deg) | crossover HI, LO (kHz) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_1v9 | 20.49 | 16.83 | 0.38 | 0.38 | 1.9, -0.5 | 229 | 68.7, 66.8 | 75, 75 |
| ss_cold_low_rc | 19.00 | 15.53 | 0.30 | 0.29 | 7.5, -0.4 | 295 | 65.9, 64.6 | 118, 117 |
| ff_hot_1v7 | 15.52 | 13.68 | 0.34 | 0.32 | -2.9, -3.8 | 388 | 70.7, 66.9 | 84, 97 |
| ff_hot_high_rc | drift check failed | 14.59 | drift check failed | 0.44 | drift check failed, -2.6 | drift check failed | 72.2, 68.6 | 57, 64 |
| slown_fastp_hot | 18.52 | 15.48 | 0.29 | 0.28 | -1.0, -2.5 | 396 | 70.9, 68.1 | 78, 84 |
| slown_fastp_cold | 19.56 | 16.17 | 0.45 | 0.43 | 0.3, -1.1 | 228 | 66.6, 64.3 | 87, 91 |
| fastn_slowp_hot | 18.46 | 15.31 | 0.26 | 0.27 | -0.0, -2.7 | 391 | 70.9, 68.4 | 79, 83 |
| fastn_slowp_cold | 18.47 | 15.04 | 0.41 | 0.41 | 3.4, -1.0 | 212 | 67.2, 65.8 | 85, 85 |

- ff_hot_high_rc failed the drift check in the HI range with the 14 us window (1.25 mV against 1 mV in the mixer bench, 1.53 mV in the IF response bench). An LO-start deck run through signoff sim for 22 us there, which is not kept in the repository, gave IF within 20 mV after 11.6 us and a drift of 0.40 mV between 16 and 18 us and 0.04 mV between 20 and 22 us. The mixer and IF response benches therefore open their window 18 us after the LO starts, and ff_hot_high_rc is a CI corner, so every row runs there.
- Every other row is met at every crossing, with the least margin on the IF band tilt with resistors high and cold (0.45 dB at slown_fastp_cold).

## Mismatch in the HI range (CI)

The CI run of commit fdf16a2 runs the mixer bench over 20 fixed-seed mismatch samples at tt in the HI range for the rows lo_feedthrough and if_dc_mismatch. The bench also prints the reference currents and the LO at each gate:

| Figure | Least | Mean | Greatest | Sigma |
|---|---|---|---|---|
| gain_db | 17.61 | 19.04 | 19.82 | 0.56 |
| lo_rejection_db | 34.51 | 46.39 | 62.53 | 7.51 |
| if_dc_mv | -9.26 | 2.45 | 16.93 | 6.42 |
| idd_ua | 264.8 | 297.6 | 317.0 | 14.0 |
| LO at G1 (mV) | 135.8 | 160.7 | 175.8 | 10.0 |
| LO at G2 (mV) | 135.7 | 160.5 | 175.7 | 9.9 |
| ilo_ua | 4.67 | 5.00 | 5.36 | 0.15 |
| ild_ua | 18.52 | 19.96 | 21.44 | 0.83 |
| isv_ua | 2.30 | 2.51 | 2.66 | 0.10 |

Without mismatch the extracted core gives 61.5 dB of LO feedthrough at tt in the same run, so the drawn asymmetry alone is far from the worst sample.

## Mismatch in the LO range

`make mc MODE=LO` ran the mixer bench over the 20 fixed-seed mismatch samples at tt in the LO range, at the commit that added this note, with the bench's window then opening 14 us after the LO start (the settling at tt takes under 4 us). The extracted core carries the mismatch of every finger group through m and mult.

| Figure | Least | Mean | Greatest | Sigma |
|---|---|---|---|---|
| gain_db | 14.25 | 15.68 | 16.47 | 0.57 |
| lo_rejection_db | 39.61 | 51.55 | 67.46 | 7.51 |
| if_dc_mv | -6.11 | -0.48 | 7.47 | 3.59 |
| idd_ua | 227.2 | 258.0 | 275.3 | 12.8 |
| LO at G1 (mV) | 136.5 | 161.5 | 176.7 | 10.0 |
| LO at G2 (mV) | 136.4 | 161.3 | 176.6 | 9.9 |
| ilo_ua | 4.67 | 5.00 | 5.36 | 0.15 |
| ild_ua | 18.52 | 19.96 | 21.44 | 0.83 |
| isv_ua | 2.30 | 2.51 | 2.66 | 0.10 |

The LO feedthrough in the LO range is 39.6 dB below the per-gate LO in the worst sample. The locked rows hold it in the HI range only, where the CI run gives the figure in the README.

## Recovery

`make recovery` ran the recovery and powerup benches at the five CI corners in both ranges on commit 7c35dd8, with the redesigned servo (signoff sim, extracted core, outside CI). The detector's inverter load and the timer's idle path changed after it (commit fbe3624); the LO start on that circuit was run again at tt, ss_cold and ff_hot_high_rc in HI (lab runs), where IF came within 0.6 mV of its final level by 9 us and the window drifted by at most 0.2 mV as before, but the table below was not run again. The recovery bench starts the LO at 0 from the LO-off operating point, changes to the other range at 30 us and back at 60 us; its post script takes the IF mean over one IF period, so that a large IF does not count as an error. Settled means that this mean stays within 20 mV of mid-supply from then to the end of the segment, and the 3 mV figure within 3 mV of the segment's final level. The powerup bench ramps the supply in 1 us with the LO running and runs for 100 us. The MODE columns give the slower of the two runs (the change from the HI run and the change back from the LO run). The figures of commit afc3cc4, before the redesign, follow in brackets.

| Corner | LO start, HI (us) | LO start, LO (us) | LO start within 3 mV, HI and LO (us) | MODE to LO (us) | MODE to HI (us) | Power-up, HI (us) | Power-up, LO (us) |
|---|---|---|---|---|---|---|---|
| tt | 4.9 (4.1) | 5.1 (3.8) | 6.8, 7.1 | 4.3 (3.5) | 6.7 (13.2) | 42.2 (67.8) | 33.9 (54.3) |
| ss_cold | 5.5 (6.9) | 5.3 (5.3) | 7.6, 7.7 | 4.5 (5.6) | 8.4 (15.2) | 51.8 (over 100) | 46.8 (over 100) |
| ff_hot | 4.0 (8.8) | 5.0 (5.8) | 5.6, 6.7 | 4.0 (5.0) | 4.2 (14.5) | 42.6 (53.4) | 34.6 (43.9) |
| slown_fastp_hot | 5.6 (6.3) | 6.6 (5.8) | 7.3, 8.5 | 5.0 (4.7) | 5.3 (10.2) | 40.4 (63.3) | 32.9 (46.7) |
| ff_hot_high_rc | 5.0 (12.2) | 6.4 (8.6) | 7.2, 8.7 | 4.4 (7.8) | 6.7 (11.8) | 50.1 (75.2) | 41.2 (57.5) |

- The LO start comes within 3 mV of its final level 5.6 to 8.7 us after the LO starts, so the mixer bench's window at 10 us opens on a settled IF at every CI corner. The slowest LO start went from 12.2 to 6.4 us. At tt and at slown_fastp_hot in the LO range the LO start and the change to the LO range take 0.3 to 1.3 us longer than before, because the assist now waits 0.4 to 1 us for IFI to stay low (one-sided filter).
- The change to the HI range sends IF toward VDD, where no assist acts, and the OTA raises VB at 12 to 37 mV/us with the smaller compensation (ota bench), so it settles in 4.2 to 8.4 us instead of 10.2 to 15.2 us. At ss_cold the loop's undershoot after that move trips the assist once for 0.2 us (lab run with EN saved), and the IF still settles in 8.4 us.
- Power-up settles in 32.9 to 51.8 us at every corner, also at ss_cold, where it took over 100 us. VB starts at 0 V and the OTA raises it at its own slew; the 8 us bias filters add the rest. At ss_cold the assist fires once, for 0.3 us, at the end of the rise (lab run with EN saved).
- Every segment ended within 4.1 mV of mid-supply.

The same recovery bench with 40 mV of open-circuit RF at 868 MHz (IF swinging by about 0.37 V at 2 MHz) ran at ss_cold and ff_hot_high_rc in the HI range (make recovery on 7c35dd8):

| Corner | LO start (us) | LO start within 3 mV (us) | MODE to LO (us) | MODE to HI (us) | Final IF mean less mid-supply (mV) |
|---|---|---|---|---|---|
| ss_cold | 7.0 (5.5 quiet) | 8.0 (7.6 quiet) | 5.0 (3.5 quiet) | 7.3 (8.4 quiet) | +1.2 to +1.9 |
| ff_hot_high_rc | 5.0 (5.0 quiet) | 6.5 (7.2 quiet) | 4.6 (4.4 quiet) | 6.6 (6.7 quiet) | -1.4 to -2.0 |

The assist ignores the troughs of the large IF and still pulls VB down after the LO start and the change to the LO range. Every recovery settles within 7.3 us, against 12.2 us for the slowest quiet LO start before the redesign; at ss_cold the LO start with 40 mV takes 7.0 us, where the quiet run before the redesign took 6.9 us.
