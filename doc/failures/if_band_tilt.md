# IF band tilt

The first circuit's HI gain fell from 20.1 dB at an IF of 1.5 MHz to 18.3 dB at 2.5 MHz (if_response bench, tt, schematic), a tilt of 1.80 dB against the 0.5 dB that a low-IF receiver can take.

**Cause.** Two effects add. IFI is a 55 to 80 kohm node, and C_F with the 0.3 pF load hung on it through only 20 kohm of R_F, so the node carried about 0.8 pF at 2 MHz (AC current into IFI, tt, LO off). With C_S and C_F removed and R_F at 8.5 kohm the node still carries about 0.46 pF, of which 0.3 pF is the load. The second effect is the DC servo. Its OTA has a mirror pole near 300 kHz, and the source nodes of the degenerated pair shunt the degeneration above about 1 MHz, so the OTA's transconductance lags by 63 degrees at 1.6 MHz (ss_cold, plain ngspice). The loop's small residue at the IF then sits near -180 degrees and lifts the low end of the band: with the load network alone the tilt at ss_cold was 0.28 dB, and 0.50 dB with the servo (AC, LO off).

**Fix.** C_S and C_F are gone, R_F is 8.5 kohm, R_LU and R_LD are about 110 kohm each, and the cascode is 10 um. R_B is 35 kohm (17.5 kohm since the noise rework), which moves the gate pole from 2.3 MHz to about 8 MHz. A 100 kohm and 1.3 pF section at the OTA output puts a pole near 600 kHz in the loop, which cuts the loop gain at the IF by about three. With it the tilt at ss_cold fell to 0.33 dB (AC, LO off), and the loop kept 63 to 75 degrees of phase margin at tt, ss_cold, ff_hot and the skewed hot crossing (plain ngspice runs of the servo_loop deck).
