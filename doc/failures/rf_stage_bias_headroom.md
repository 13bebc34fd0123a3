# RF stage bias headroom at slown_fastp_hot

The first RF stage had an nfet_01v8 cascode and 42 kohm between the bias input IB and the replica's gate. With a copy of ptat_ref's XMLO sourcing IB, the copy kept 2 mV of drain-source voltage over its saturation voltage at slown_fastp_hot (1.7 V, 85 C), with IB at 1.50 V. This came from a margin deck beside the rf_stage bench (signoff sim at the five corners, before commit 311ad0e), which is not kept.

**Cause.** The stack from VSS to IB is tall. M1's source sits 0.38 V up on R_S, and the body effect lifts its threshold to about 0.8 V at tt, so V_G is near 1.19 V. The cascode's source sits higher still, and its own body effect needed about 0.2 V across R_C to keep M1 out of the triode region at ss_cold.

**Fix.** The cascode is nfet_01v8_lvt (same 4 x 4 um fingers at L = 0.15 um), which needs less gate voltage, so R_C falls to 16.9 kohm. The XMLO copy then keeps 0.11 V over its saturation voltage at slown_fastp_hot, and M1 keeps at least 0.115 V over its own at tt, ss_cold, ff_hot, slown_fastp_hot and ff_hot_high_rc. The reverse isolation from OUT to RF fell by about 2 dB (61.3 to 59.2 dB at tt), far above the 40 dB needed.
