# lo_driver design notes

The LO driver is an nfet_01v8 differential pair (16 fingers of 1 um at L = 0.15 um each side) with 5 kohm res_high_po loads to VDD. It limits on the 433 MHz LO and drives the core gates through the 400 fF C_LO inside shm_core. The tail is 33 fingers of 1 um at L = 1 um copying a one-finger reference diode in ptat_ref, whose gate reaches the tail through a 20 kHz RC filter as VTAIL (note "Noise"), so the output swing, and with it the LO amplitude per gate, follows the PTAT current. The 33rd finger makes up the channel-length modulation between the reference at about 0.8 V of drain and the tail at about 0.4 V. The LO pins are AC coupled by 0.5 pF cap_mim_m3_1 (bottom plates on the pins) and the pair gates are biased through 20 kohm res_high_po from VBI, which the block makes from a copy of the tail's unit at VTAIL.

VBI comes from a replica branch. An L = 2 um copy of the reference draws about 0.6 x I_LO through a pfet_01v8 mirror into one diode-connected pair finger, which sits on 140 kohm of res_high_po. VBI is therefore the pair's gate-source voltage plus about 0.4 V, and the pair sources sit near 0.4 V with the LO off. A tail copy fed by a second copy of the same current would have no defined drain voltage, so the replica uses a resistor.

| Port | Direction | What it needs |
|---|---|---|
| VDD | supply | 1.7 to 1.9 V |
| VSS | ground | |
| VTAIL | voltage input | the filtered gate of a one-finger reference at 5 uA PTAT, 0.75 to 0.85 V over the CI corners (startup bench, vtail_v), gate load only |
| LOP, LON | input | 433 MHz in antiphase, DC free (AC coupled inside) |
| LDP, LDN | output | to LDP and LDN of shm_core |

## Results

The table comes from the lo_driver bench through `signoff sim signoff/mixer.toml lo_driver` at the CI corners on commit afc3cc4, on the schematic blocks with the bench's wire estimates (20 fF per gate, 23 fF per driver output), and with ptat_ref's schematic feeding VTAIL (earlier runs fed an ideal PTAT current, which gave 121 mV at ss_cold and 190 mV at ff_hot). x_lo uses n = 1.35 and is kept for comparison with the plan. The large-signal slope of the core is 2.5 to 2.9 (model bench, n), so the x that sets g_mix is about half of it.

| Corner | tail_ratio | lo_amp_mv | x_lo | cm866_mv | idd_ua |
|---|---|---|---|---|---|
| tt | 31.44 | 157.0 | 4.50 | 6.0 | 165.7 |
| ss_cold | 30.86 | 113.3 | 4.18 | 8.6 | 120.6 |
| ff_hot | 31.89 | 207.0 | 4.97 | 5.6 | 222.7 |
| slown_fastp_hot | 31.51 | 186.4 | 4.47 | 5.9 | 220.5 |
| ff_hot_high_rc | 32.07 | 151.7 | 3.64 | 5.0 | 166.2 |

The tail copies its reference within 3.9 % over these corners, against 30.5 to 32.8 when the reference was one 1 um device and the tail one 33-finger device. Reference and tail are copies of one finger (m = 33, mult = 33), so the kit's threshold shift, which scales with the instance's total width, is the same for both. The remaining spread is the drain-voltage difference that the 33rd finger makes up at tt.

On the drawn core with its driver (core_lo bench, extracted core, VB held, VTAIL, ILD and VCAS from ptat_ref's schematic) the LO at the weaker gate is 160.0 mV at tt, 116.2 mV at ss_cold and 210.8 mV at ff_hot (row core_lo_amp, `signoff run signoff/mixer_core.toml --release` on commit afc3cc4). The earlier core_lo bench fed ideal PTAT currents, and ILD at 5 uA, and gave 124.1 mV at ss_cold.

## Earlier attempts

- The first tail had 32 fingers with the pair sources at 0.3 V, 0.11 V above its saturation voltage, and gave 149 uA at tt. A tail at L = 2 um doubled the capacitance of the common-source node and raised cm866_mv from 6.0 to 9.0 mV, so L stayed 1 um and the sources went to 0.4 V with the 33rd finger.
- With a full copy of I_LO the replica branch cost 10 uA; the L = 2 um copy brings it to about 6 uA.
- ngspice rejects `temper` in a plain current source value, so the bench once fed I_LO from a B source. It now takes VTAIL from ptat_ref, with the reference on a supply of its own so that idd_ua reads the driver alone.
- A deck without `set ngbehavior=hsa` gave 165 mV and 180 uA where signoff gave 147 mV and 161 uA. Any deck outside signoff must load the kit's spinit settings.
