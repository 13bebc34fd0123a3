# Load mirror coupling on the drawn core

On the first extraction of the drawn core the IF band tilted by 0.53 dB in the HI range at tt, ss_cold and ff_hot (if_response bench, extracted core), against about 0.40 dB on the schematic. An AC voltage at IFI (tt, HI, LO off, servo replaced by a resistor) saw 0.518 pF on the extracted core against 0.411 pF on the schematic.

**Cause.** IFI and the range switch node couple to ILD, the gate line of the PMOS load, by 4.1 and 3.5 fF of wiring in the load row. ILD is the diode of a 5 uA reference, about 10 kohm, and the two halves carry 16 times its current, so a voltage on ILD comes back to IFI as a current 16 times larger, in phase with a capacitance. Removing every extracted capacitor on ILD took 80 fF off IFI. Moving the ILD track away from the IFI track removed only 0.4 fF of the coupling, because most of it lies in the load row itself.

**Fix.** ptat_ref sends 20 uA to ILD and the reference is 8 fingers of the same size as the halves, so the mirror gain from ILD to IFI is 4 instead of 16 for the same halves. IFI then carries 0.455 pF on the extracted core, and the tilt falls to 0.36 to 0.37 dB (AC, LO off, tt and ss_cold). The supply current rises by 15 uA at tt.
