# RF stage gain with the IF shunt's bottom plate

With the IF shunt sized as planned (2 pF in series, 5 kohm from OUT to VSS) and a 2.2 kohm load, the RF stage gave +0.03 dB from the open-circuit RF source to OUT at tt. Once the bench estimated the bottom plates at 0.04 fF/um2 (40 fF under the 2 pF capacitor on the stage output, 16 fF on the RF pin), the gain fell to -1.26 dB at tt and -2.22 dB at ss_cold. These are drafts of the rf_stage bench before commit 311ad0e.

**Cause.** At 868 MHz the output node is almost purely capacitive, mostly the core's two C_RF, so the gain is near g_m over that capacitance. The shunt capacitor's bottom plate adds to the node about 2 % of the capacitor itself, which costs more than the capacitor's smaller series reactance saves.

**Fix.** The shunt is 0.81 pF (20 x 20 um) into 12.9 kohm, the same corner near 15 MHz (-17.6 dB at 2 MHz), and the load is 4.0 kohm. The gain is +0.79 dB at tt and -0.36 dB at ss_cold with the same estimates (rf_stage bench on 311ad0e), of which the shunt costs 1.2 dB.
