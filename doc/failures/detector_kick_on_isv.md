# IF wobble when the IF troughs graze the assist's threshold

With 20 mV of open-circuit RF the IF troughs reach about 0.59 V at tt and 0.57 V at ss_cold, just under the slew assist's threshold of 0.4 VDD. The IF mean then kept swinging by about 4 to 5 mV with a period of about 3 us at tt, and the large-signal record's 20 mV runs failed the drift check (+1.87 mV at tt, -2.84 mV at ss_cold; make large-signal on e0a7ace, extracted core). The assist itself never acted: its filter node rose to at most 0.15 V. With the comparator's input tied off the swing was gone, and 40 and 80 mV, whose troughs cross the threshold on every period, did not show it.

**Cause.** The detector's inverter was loaded by a tail unit whose gate is ISV, the bias of the OTA's tails. Each time a trough crossed the threshold the inverter's output went from the rail into the unit's saturation and back, so the unit's gate charge changed by a good part of its 0.85 pF of gate oxide, and ISV, which carries the OTA's tails, moved with it. How often the troughs cross depends on the IF mean, so the OTA's output followed the mean through the detector, and the loop settled into a slow cycle. A capacitor on VREF and VTH (1 pF each) made the cycle decay but not fast enough for the window, and feeding the comparator from the OTA's filtered input removed it at tt but delayed the release so much that the LO start rang for 10 us at ss_cold (lab runs).

**Fix.** The inverter's load is a weak pfet with its gate on VSS, and the timer's tail unit, whose drain also swung from the rail, has its current taken to VSS by an nfet while the filter rests, so that every unit on ISV stays in saturation. With 20 mV of RF the IF mean then settles within 0.5 mV by 8 us at tt and ss_cold, and the LO start is unchanged (lab runs; the large-signal record on the final servo is in the note "Large-signal record").
