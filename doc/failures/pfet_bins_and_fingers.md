# Finger counts and the kit's threshold shift

A pfet_01v8 of W = 4 um, L = 2 um, nf = 2 stopped ngspice with 'Vsat at current temperature is not positive' in bin pshort_model.20. The same device with nf = 1 ran, and so did W = 24 um with nf = 12. Devices with the same finger width also carried different currents per finger when their total widths differed: at equal bias, W = 2 um with nf = 1 gave 36 % more current per finger than W = 24 um with nf = 12. The LO tail, 33 fingers of 1 um copying a 1-finger reference, gave 30.5 to 32.8 times I_LO over the corners.

**Cause.** ngspice selects the model bin by the width of one finger (W/nf), so both devices of each pair above sat in the same bin. The spread comes from the kit's threshold shift, which scales each process section's offset by (0.035 x 7/w + 0.965), where w is the instance's total width: 1.21 at w = 1 and 0.972 at w = 33. In the skewed sections, whose nfet offset is about 27 mV, a 1-finger reference and a 33-finger copy then differ by about 9 mV. The first note on this failure blamed the bins, which was wrong.

**Fix.** Every ratioed device is written as copies of its unit finger with m = N and mult = N (w is the finger width, mult is the kit's own multiplier, which its mismatch term divides by). Reference and copy then carry the same threshold shift, the mismatch of N fingers is that of N independent fingers, and the schematic matches the extracted layout, where every finger is a device of its own width. The lo_driver bench prints tail_ratio, the shm_core bench half_ratio, and the servo_loop bench ota_tail_ratio and vcas_ratio at every corner.
