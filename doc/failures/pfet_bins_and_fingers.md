# Finger counts and the kit's bins

A pfet_01v8 of W = 4 um, L = 2 um, nf = 2 stopped ngspice with 'Vsat at current temperature is not positive' in bin pshort_model.20. The same device with nf = 1 ran, and so did W = 24 um with nf = 12.

**Cause.** The kit picks its bin from the drawn width and the finger count together, and some combinations land in a bin whose parameters are broken. Devices with the same finger width also carry different currents per finger when their finger counts fall in different bins: at equal bias, W = 2 um with nf = 1 gave 36 % more current per finger than W = 24 um with nf = 12.

**Fix.** Every mirror in if_load uses one finger width (2 um) and finger counts that share a bin (4 for the reference, 24 for each half), and each new device is run once before its size is fixed.
