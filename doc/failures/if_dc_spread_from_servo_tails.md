# IF DC spread from the servo's tails

The release run of fbe3624 gave an IF DC sigma of 10.6 mV over the 20 mismatch samples at tt in the HI range (worst sample 21.5 mV), against the 4.2 mV that the design review had estimated for the servo's offset. The quadrature version carries two servos, so the spread counts twice there.

**Cause.** The IF DC under mismatch is the servo OTA's input offset. A current difference between the OTA's two sides is balanced through the 5 Mohm degeneration, 2.5 mV of offset per nA. Run one group of devices at a time (LO-off operating point, 100 samples), the two split tails, one W = 5 um, L = 20 um unit each, gave 7.3 mV of the 8.8 mV sigma, the mirror 5.1 mV, the input pair 1.5 mV and the VREF divider 0.7 mV, and every block outside the servo under 0.1 mV. The tails are long and in strong inversion, so their current mismatch at a given overdrive falls only with length, and the kit's pfet_01v8 bins end at L = 20 um.

**Fix.** Each tail is four units, two in parallel on two in series (10 um by 40 um in effect at the same overdrive), with the lower two in their own well and the body at their source so that the tail still carries about ISV/7. The tails' share fell to 3.8 mV, and the IF DC sigma to 6.3 mV (100 operating-point samples) and 5.8 mV in the mixer bench over 20 samples at tt, HI (f981100, schematic servo, extracted core). The phase margins rose by 0.5 to 2.6 degrees, and the OTA's up slew by up to 6.5 %. The mirror is now the largest share (4.9 mV). Longer mirror devices would cost about 4 degrees of margin in the LO range and were not taken (dc_servo design notes, section "IF DC under mismatch").
