# lo_driver design notes

The LO driver is an nfet_01v8 differential pair (16 fingers of 1 um at L = 0.15 um) with 5 kohm res_high_po loads to VDD. It limits on the 433 MHz LO and drives the core gates through the 400 fF C_LO inside shm_core. The tail is an L = 1 um nfet_01v8 mirror of the diode at ILO, so the output swing, and with it the LO amplitude per gate, follows the PTAT current. The LO pins are AC coupled by 0.5 pF cap_mim_m3_1 (bottom plates on the pins) and the pair gates are biased through 20 kohm res_high_po from VBI, which the block makes from I_LO.

VBI comes from a replica branch. An L = 2 um copy of the reference draws about 0.6 x I_LO (3 uA at 27 C) through a pfet_01v8 mirror into one diode-connected pair finger, which sits on 140 kohm of res_high_po. VBI is therefore the pair's gate-source voltage plus about 0.4 V, and the pair sources sit near 0.4 V with the LO off. We used a resistor under the replica finger rather than a scaled tail copy, because a tail copy fed by a second copy of the same current has no defined drain voltage. The replica current times the resistor is PTAT, and in every run below the pair sources stayed between 0.27 and 0.56 V, at least 0.12 V above the tail's saturation voltage.

| Port | Direction | What it needs |
|---|---|---|
| VDD | supply | 1.7 to 1.9 V |
| VSS | ground | |
| ILO | current input | 5 uA PTAT sourced into the pin. The pin sits at 0.77 to 0.82 V, so the source in ptat_ref needs about 0.9 V of headroom at 1.7 V |
| LOP, LON | input | 433 MHz in antiphase, DC free (AC coupled inside). Each pin loads the source with 0.5 pF in series with the pair gate and 20 kohm to VBI |
| LDP, LDN | output | To LDP and LDN of shm_core. DC at 1.35 to 1.49 V across the corners, 433 MHz swing of 0.18 to 0.26 V peak |

The supply current of the block is the tail and the replica branch. The 5 uA of I_LO itself is drawn by ptat_ref and is not counted here.

## Results

All figures are from the schematic (kit models, no extraction), with the wire loads of the testbench (20 fF per core gate, 23 fF per driver output) and shm_core at W = 30 um per device. The first table comes from the lo_driver bench run through `signoff sim` at each corner. x uses n = 1.35, which is an estimate until the shm_core bench gives the large-signal slope.

| Corner | lo_amp_mv | x_lo | cm866_mv | idd_ua |
|---|---|---|---|---|
| tt (1.8 V, 27 C) | 160.8 | 4.61 | 6.1 | 164.8 |
| ss_cold (1.7 V, -40 C, R and C high) | 128.4 | 4.73 | 8.4 | 133.7 |
| ff_hot (1.9 V, 85 C, R and C low) | 185.7 | 4.46 | 6.4 | 191.0 |

The lowest x is at ff_hot, not at ss_cold as the architecture expected. The LO amplitude follows the tail current almost exactly (from tt it rises by 1.155 at ff_hot while the tail rises by 1.159), and the high and low passives nearly cancel. The tail is not quite PTAT, though. It gives 30.5 x I_LO at ff_hot, 31.4 at tt and 32.8 at ss_cold, so x falls by about 3 % from tt to ff_hot and rises by about 3 % at ss_cold.

We also ran the crossings once in plain ngspice decks that are not kept in the repository, with the same cells, sources and wire loads and the kit's `ngbehavior=hsa`. These figures are the 433 MHz amplitude at G1 alone, and they are not from the bench itself.

| Crossing | LO at G1 (mV) | x | LDP minimum (V) | Tail (uA) |
|---|---|---|---|---|
| ff, 85 C, 1.7 V, R and C low | 184.6 | 4.43 | 1.04 | 181 |
| ss, -40 C, 1.9 V, R and C high | 129.0 | 4.76 | 1.37 | 128 |
| ss, -40 C, 1.7 V, R and C low | 132.4 | 4.88 | 1.26 | 125 |
| ff, 85 C, 1.9 V, R and C high | 179.1 | 4.30 | 1.09 | 186 |
| tt, 85 C, 1.7 V | 189.4 | 4.55 | 0.94 | 190 |
| tt, -40 C, 1.9 V | 126.3 | 4.66 | 1.43 | 120 |

The tightest case is tt at 85 C and 1.7 V, where the driver output falls to 0.94 V while the pair gate peaks at 1.46 V. The pair stays in saturation there, because its threshold with the sources near 0.5 V is 0.80 V, above the 0.52 V between gate and drain.

What failed on the way, and how we fixed it:

- The first cut had a tail of 32 fingers and the pair sources at 0.3 V. The tail sat only 0.11 V above its 0.19 V saturation voltage and gave 149 uA at tt, so the LO was 147 mV (x = 4.22, with the 40 um core). A tail at L = 2 um reached 154 uA but doubled the capacitance of the common-source node, and cm866_mv rose from 6.0 to 9.0 mV, so we went back to L = 1 um.
- We raised the pair sources to 0.4 V and gave the tail 33 fingers, which makes up the channel-length modulation between the reference at 0.8 V of drain and the tail at 0.4 V. The tail is now 157 uA at tt.
- With the 40 um core we needed R_D of 5.3 kohm for 155 mV at tt. The core then went to 30 um, the LO rose to 162.5 mV, and R_D went back to 5.0 kohm. The LO amplitude moves by about 1 % for 6 % of R_D, so the core width and C_LO set it far more than R_D does.
- With a full copy of I_LO the replica branch costs 10 uA, and the block would have sat at about 170 uA at tt with no margin. The L = 2 um copy brings the branch to 6 uA. The pfet_01v8 mirror went from W = 2 to W = 5 um to keep its output above saturation with VBI near 1.2 V at ss_cold.
- ngspice rejects `temper` in a plain current source value, so the bench feeds ILO from a B source with the same expression.
- A quick deck without `set ngbehavior=hsa` read the multi-finger devices differently and gave 165 mV and 180 uA against 147 mV and 161 uA from signoff. Any deck outside signoff must load the kit's spinit settings.
