# Model IF without headroom

The model's 1 dB compression points were 107 to 208 mV of open-circuit RF over the CI corners (release run of afc3cc4), where its IF swung 0.95 to 1.30 V peak around mid-supply, past both rails. The transistors compress by 1.45 dB at tt and 1.71 dB at ss_cold with only 80 mV, their IF between 0.29 and 1.50 V (note "Large-signal record", make large-signal on 5000fbb). The datasheet's compression and intercept figures, which come from the model, were therefore the pair's and not the IP's.

**Cause.** The model's IF node held only R_IF and C_IF from a probe at mid-supply, so its load and its pair never left saturation, and its only compression was the pair's own (0.32 dB at 80 mV at tt). On the drawn core both sides lose current well before the IF reaches a rail. On the held-IFI sweep at tt the core keeps 0.98 of its current 0.4 V above VSS and 0.92 at 0.3 V, and the load 0.97 at 0.3 V below VDD. A few percent of I_tot at the IF's peaks is a large share of the signal current there.

**Fix.** The model multiplies the load's current by 1 - exp(-(VDD - V_IF) / vkload) and the pair's by 1 - exp(-V_IF / vkcore), with both knees fitted to a held-IFI sweep of the drawn core at the same corner in the model bench (note "Verilog-A model notes"). At tt the model's P1dB falls from 147 to 62.6 mV. At 90 mV it reads 0.03 dB above the transistors, which compress by 1.89 dB there, and the rows model_large_signal and model_large_signal_depth hold both at tt.
