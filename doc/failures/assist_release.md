# Slew assist release and overshoot

Two versions of the one-sided filter drove IF far past mid-supply after the LO start.

**A capacitor on the detector node.** With 0.6 pF on DET, which one 0.36 uA unit charges, DET took about 2.5 us to rise. XAS, whose gate needs about 0.5 V, sank current from VBO long before XAB, whose gate needs about VB plus a threshold, tied VB to it, and VBO ran 25 mV ahead of VB at ff_hot_high_rc. At the release that charge moved VB past balance, and IF overshot by 180 to 340 mV (lab LO-start runs through signoff sim, extracted core).

**Fix.** The filter is a timer on its own node (FLT), and EN, which drives XAS and XAB together, is squared by two inverters, so both switch within nanoseconds. XAB is 5 um wide, because with 1 um VB still lagged VBO by about 6 mV during the ramp at ss_cold.

**The detector's threshold.** The single-nfet detector released at IFI near 0.35 V at ff_hot_high_rc, where the load and cascode leave the loop little gain, so the loop started from about 500 mV below mid-supply, rang for several microseconds, and the LO range drifted by 0.71 mV in the mixer window. A comparator against 0.4 VDD releases at the same IFI at every corner. Its first version drove a CMOS inverter, but the comparator's output rises only to its tail node, about 0.87 V at 1.9 V supply, so the inverter never switched and the assist never acted (lab run at ff_hot_high_rc). The inverter now has a 0.36 uA pfet load, and the IF settles within 2.4 mV of its final level 9 us after the LO starts at every CI corner in both ranges.
