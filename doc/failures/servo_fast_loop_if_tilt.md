# IF band tilt from a faster servo

With the compensation cut so that the loop crossed over at 150 to 275 kHz, and no output filter, the IF gain spread over 1.5 to 2.5 MHz was 0.55 to 1.05 dB in the HI range (mixer bench at tt, ss_cold, ff_hot, slown_fastp_hot and ff_hot_high_rc, extracted core), against the 0.5 dB of if_flatness.

**Cause.** The loop's residue at the IF was 19 to 28 dB down at 1.5 MHz with a phase of -203 to -255 degrees, so it had a large part in antiphase with the IF and lifted the low end of the band. The servo changes the IF gain by about -8.7 Re(T) dB, so what counts is the real part of the residue, not only its size.

**Fix.** The output filter stays, with R_X at 56 kohm instead of 37.5 kohm, and C_C at four plates. Its pole near 700 kHz turns the residue at 1.5 MHz to beyond -245 degrees at every corner, where its real part is small or positive. The spread is then 0.20 to 0.38 dB over the CI corners in both ranges, and the loop keeps 49.8 to 59.8 degrees with the LO off (lab runs of the servo_loop and mixer benches). With R_X at 37.5 kohm the spread was still 0.57 and 0.60 dB at ff_hot in HI and LO, where the loop is fastest.
