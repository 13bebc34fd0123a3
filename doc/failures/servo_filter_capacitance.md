# Servo filter capacitance in the loop

With R_X cut from 150 to 37.5 kohm and C_X raised from 1.3 to 8.5 pF for noise, the mixer bench failed its drift check at ff_hot_high_rc in the HI range: the IF mean moved by 2.15 mV across the 18 to 20 us window (schematic, signoff sim). An LO-start run there gave IF within 20 mV after about 15.5 us, against about 13 us with the old R_X and C_X and every other change in place.

**Cause.** R_X is small against C_X's impedance at the loop's crossover, so C_X hangs on the OTA's output node and adds to C_C: the integrator saw 48.5 pF instead of 41.3 pF. The servo_loop bench gave crossovers of 48 to 89 kHz over the CI corners in both ranges against 56 to 103 kHz before, and the last 20 mV of the LO start, which the loop's own time constant sets, took longer.

**Fix.** C_C is 18 plates of 30 um square instead of 22, so C_C and C_X together are about 41 pF again. The servo_loop bench then gives 56 to 103 kHz and 68.2 to 74.2 degrees of margin over the CI corners in both ranges, and the LO-start run at ff_hot_high_rc drifts 0.8 mV between 18 and 20 us (schematic, signoff sim). The planted fault that wrote C_C with m = 2 no longer fails the margin with C_X in the loop (54 to 60 degrees), so the servo's fault is now R_X written ten times too long.
