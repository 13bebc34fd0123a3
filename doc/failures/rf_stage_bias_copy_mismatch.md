# RF stage spread from its bias copies

Two RF stages fed by copies of ptat_ref's XMLO (pfet_01v8 W = 10 um, L = 2 um, nf = 2) on one reference gate differ by 3.7 % of current and 0.25 dB of gain (sigma over 20 mismatch samples at tt), with 0.44 dB and 0.65 degrees in the worst samples. That alone limits the image rejection to 31.7 dB in the worst of the 20 samples, where the stages with ideal bias currents give 38.9 dB (rf_stage_pair bench, `signoff sim signoff/mixer.toml rf_stage_pair --corner tt --samples 20` on 311ad0e, schematic).

**Cause.** The stage's current follows IB: V_G is IB times R_SR plus the replica's gate-source voltage, so the current moves by about 1.3 times the relative error of IB. The two copies alone differ by 2.65 % (sigma), so they set most of the spread. The stages' own spread (M1 against its replica, through 0.44 V of degeneration) is 1.4 % of current and 0.09 dB of gain.

**Fix.** The copies that will feed the stages in the quadrature mixer need about four times the area of XMLO. Each copy as two series pairs of XMLO's unit (same W/L, four times the gate) gave 1.17 % (sigma) between copies and 0.13 dB (sigma) of gain ratio, 0.28 dB in the worst of 20 samples, in a variant of the pair bench that is not kept. Two copies of 80 um2 each in iq_bias were not enough either: near moderate inversion they still differed by 1.6 % and left the stages 2.4 % apart (sigma), with 31.8 dB of image rejection in the worst of 10 samples (review of the built quadrature mixer). Both stages now take their gate bias and cascode gate from one replica on one copy in iq_bias, so the copy's and the replica's mismatch move both stages alike, and only M1 against M1 and the two R_S remain between the channels (note "Quadrature mixer").
