# R_REF law on this kit

The beta multiplier was first sized with I_REF = V_T ln 8 / R_REF, which gives 10.8 kohm for 5 uA at 27 C. On the schematic (startup bench, tt) that resistor gave 6.87 uA, with 74 mV across R_REF where V_T ln 8 is 54 mV.

**Cause.** With both bodies at VSS the source of the wide device rises above its body, and the slope factor would cancel only if the body effect in weak inversion were exactly n - 1. In the kit's BSIM4 model it is weaker. Making both devices four times wider, to go deeper into weak inversion, only moved the ratio from 1.38 to 1.29 (plain ngspice runs of the same cell), so the excess comes from the model and not from moderate inversion.

**Fix.** R_REF is sized from the measured law, I_REF = 1.37 V_T ln 8 / R_REF, which gives 14.6 kohm (res_high_po W = 0.69 um, L = 29.9 um) and 5.03 uA at tt on the startup bench. The law is written beside R_REF, and it holds only for the present sizes of the pair.
