# Long narrow nfet at ss_cold

The first slew-assist sink was an nfet_01v8 of W = 0.42 um and L = 20 um. At ss_cold the whole mixer then settled to a false operating point with IFI at 1.62 V and VB at 0.03 V in the LO range, and the HI-range transient stopped with "Timestep too small". The printed operating point showed 2.9 uA through that device with a gate-source voltage of -0.6 mV.

**Cause.** The kit's ss model of that size has no DC solution. A lone W = 0.42, L = 20 device at ss, -40 C, 1.7 V fails gmin and source stepping in plain ngspice, while L = 16, 10 and 8 um solve at ss, tt, ff and both skewed sections (-40 and 85 C). The largest length of the bin from 8 to 20.2 um is broken at that corner.

**Fix.** Both assist sinks of that servo (XAS, and XUS of the up assist, which was later removed with the up assist) were made W = 0.42, L = 16 um, which gives 1.9 to 2.9 uA at 1.7 V of gate drive over the same corners. XAS keeps that size.
