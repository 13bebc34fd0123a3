# LO start against the 10 us window

The mixer bench now keeps the window from 10 to 14 us after the LO starts. At the fast hot corners the IF mean still moves between the window's halves by more than the 1 mV that the drift check allows, so the bench prints no figure there. The runs were `signoff sim signoff/mixer.toml mixer --corner CORNER --at hi=1` (and hi=0) `--samples 0` on commit 48acd8d, extracted core, schematic ptat_ref and dc_servo:

| Corner | HI drift (mV) | LO drift (mV) |
|---|---|---|
| tt | -0.20 | -0.12 |
| ss_cold | -0.68 | -0.13 |
| ff_hot | +1.30, failed | -0.37 |
| slown_fastp_hot | -0.05 | -0.37 |
| ff_hot_high_rc | +17.58, failed | +1.74, failed |

**Cause.** The earlier 18 us settle was set from the slowest LO start. After the LO starts, IF comes within 20 mV of mid-supply after 4.1 to 12.2 us in HI and 3.8 to 8.6 us in LO, slowest at ff_hot_high_rc (recovery bench on afc3cc4). The last millivolts follow the bias filters and the loop's slow tail, which is still moving at 10 us at the fast hot corners.

**Fix.** The servo was redesigned to settle within 9 us (design note "dc_servo design notes"): a third of the compensation, a comparator and a one-sided filter in the slew assist, and a faster OTA mirror. The window and the drift limit stayed as they are. In lab runs of the mixer bench on the final servo the drift was -0.25 to +0.13 mV at the five CI corners in both ranges; the release run's figures are in the README.
