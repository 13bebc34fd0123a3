# HI gain with a 40 kohm IF load

The first core (two 40 um devices at 60 uA) with R_LU and R_LD of 80 kohm gave 11.7 dB of HI gain at tt, under the 12 dB limit before any extraction loss. This came from an exploration deck with the core and IF load as transistors, a current-source stand-in for the LO driver (160 uA tail into 5 kohm) and an ideal integrator as the servo. None of that deck is kept.

**Cause.** The architecture's estimate took g_mix at 0.54 to 0.6 mS. On the kit's L = 0.15 um device the mean current with the LO running rises far more slowly with VB than an exponential pair would: after the fix the shm_core bench at tt gives a large-signal slope n of 2.17 where the subthreshold slope is about 1.3, and g_mix of 0.39 mS, about a third of the exponential-law value for the same current and swing. The crest inversion coefficient by the EKV criterion is 0.83 there, so the loss is not the crest alone. Widening the core did not help, because it lowers the LO swing and k_RF faster than it helps g_mix: in the same deck 20, 30, 40, 60 and 80 um gave 12.0, 12.1, 11.7, 10.6 and 9.3 dB.

**Fix.** R_LU and R_LD are 160 kohm each, so R_IF is about 79 kohm, and the core is 30 um. The IF shunt capacitor shrinks to 0.13 pF to keep the first IF pole near 10 MHz. The higher core-to-IF gain raises the servo loop gain by about 6 dB, and the servo_loop bench still shows 62 to 73 degrees of phase margin. On the mixer bench at tt in the HI range (schematic, signoff sim, no mismatch) the gain is 19.35 dB.
