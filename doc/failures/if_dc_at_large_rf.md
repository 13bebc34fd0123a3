# IF DC at a large RF

At ss_cold in the HI range, 80 mV of open-circuit RF moves the IF's mean to 44.8 mV above mid-supply, past the 40 mV that the if_dc row holds at 1 mV. No row applies at 80 mV. At 40 mV the mean moves by -6.4 mV, and at tt it stays within +4.5 mV up to 80 mV (note "Large-signal record", make large-signal on 5000fbb, extracted core).

**Cause.** The servo's slew assist has its detector XAN on IFI and turns on once IFI falls below about 0.35 to 0.6 V, then sinks current from the compensation node and lowers VB, which lowers the core current and lifts the IF. At 80 mV the IFI troughs reach 0.20 V at ss_cold, inside that range. No run with the assist removed was made, so the share of the shift that the assist causes is not measured.

**Fix.** The assist now acts only after IFI has stayed below its threshold for about 1 us (a one-sided filter), and the OTA's own rectification of the IF, which the same runs also carried, is cut by an input filter (failure note "IF DC at a large RF from the servo OTA"). make large-signal on the redesigned servo gives the IF DC at 10 to 80 mV (note "Large-signal record").
