# Recovery of the DC servo

The servo must bring IFI back to mid-supply after power-up, after the LO starts, and after each MODE change. None of these times has a limit in the specification. The mixer bench depends on the second one, because it starts from the LO-off operating point and opens its 2 us window 16 us after the LO starts.

We ran the recovery and powerup benches once, outside CI, with `make recovery` (signoff sim at ss_cold and ff_hot in both ranges, schematic, working tree of commit 90961a4 with these two benches added). Settled means that the IF pin stays within 20 mV of mid-supply from then to the end of the segment. The IF pin is used rather than IFI, because R_F and C_F take off most of the 866 MHz ripple that IFI carries.

| Event | ss_cold, HI | ss_cold, LO | ff_hot, HI | ff_hot, LO |
|---|---|---|---|---|
| LO start from the LO-off operating point (us) | 9.8 | 9.4 | 11.4 | 13.0 |
| MODE change to the other range (us) | 5.8 | 9.2 | 7.1 | 6.9 |
| MODE change back (us) | 9.2 | 5.8 | 6.9 | 7.1 |
| Power-up, 1 us ramp with the LO running (us) | 97.0 | 92.8 | 28.7 | 27.1 |

- Every event recovered, and the IF pin ended each segment within 4.1 mV of mid-supply.
- The LO start takes up to 13 us at ff_hot in the LO range, against the 10 us that the architecture aimed at. The OTA slews VB down at about 10 mV/us with IFI at VSS, and VB must fall by 85 to 110 mV. The mixer bench's 16 us of settling covers it, and its drift check fails any run that has not settled.
- Power-up is slow at ss_cold because VB starts at 0 V and the OTA raises it at only about 7 mV/us there (see the dc_servo notes). A slew-assist path that is off near balance would shorten it. It was not designed, and the item stays in signoff/pending.
