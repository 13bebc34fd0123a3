# IF DC at a large RF from the servo OTA

With the one-sided filter in the slew assist, so that the assist never acted, 40 mV of open-circuit RF still moved the IF mean by -9.9 mV at ss_cold and +4.8 mV at tt in the HI range (lab runs of the whole mixer through signoff sim, 14 us, window from 10 us, extracted core, C_C of 3 plates), the same as with the old detector. The IF waveform itself was symmetric: its mean and median agreed within 0.5 mV and its second harmonic was 2 % of the fundamental.

**Cause.** The servo's OTA rectifies the IF. The degeneration of its input pair (four 1.25 Mohm res_high_po) is bypassed by its own distributed capacitance above about 1 MHz, so the 2 MHz swing reaches the pfet_01v8_lvt pair's gate-source voltage, and the exponential pair's mean current grows with it. The OTA alone, with a 0.37 V tone at 2 MHz on IFI and VB held, gave a mean output of +8.1 nA at ss_cold and -2.6 nA at tt, against -0.1 and -0.6 nA without the tone, and -0.06, 0.09, 1.8 and 8.1 nA for 50, 100, 200 and 370 mV at ss_cold (lab deck of dc_servo alone).

**Fix.** IFI reaches the input gate through R_IN = 2 Mohm, which with the gate's capacitance puts a pole below the IF. The OTA alone then gives +0.09 nA at ss_cold and -2.0 nA at tt with the 0.37 V tone. In the whole mixer 40 mV of RF moves the IF mean by -1.2 mV at ss_cold and +2.3 mV at tt against 1 mV, and 80 mV by -5.9 and +5.4 mV (make large-signal on b95c392, note "Large-signal record"). A first filter of 100 kohm with 1.6 pF loaded IFI so much that the gain fell by 2.6 to 2.8 dB, because 1.6 pF is 50 kohm at 2 MHz against an R_IF of about 45 kohm. The 2 Mohm filter costs about 0.2 dB of gain.
