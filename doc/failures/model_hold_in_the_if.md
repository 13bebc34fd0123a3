# Model hold inside the IF band

With the model's current hold crossing over at 100 kHz, the model gave 19.02 dB at the tt parameters with the common-mode tone and mismatch off, 0.14 dB above the closed form of its own equations, g_mix = (I_tot / n V_T) I2(x) / I0(x) into R_IF and C_IF (the pytest case that compares them, 5 ps step).

**Cause.** The hold moves both gates together, so at 2 MHz it acts as a second path through the pair's mean transconductance I_tot / (n V_T). With the IF node's own pole its loop gain there is about 0.05 at -107 degrees, which lifts the IF by about 0.1 dB. The real servo's loop gain at 2 MHz is about -48 dB, so the model showed an effect that the circuit does not have.

**Fix.** The hold crosses over at 1 kHz, and every model run starts it with `.ic` at the bias that its drive needs, computed from the mean of the two exponentials over the drive. The same case then reads within 0.005 dB of the closed form, and the test holds it within 0.02 dB.
