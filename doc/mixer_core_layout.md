# mixer_core layout

layout/mixer_core.tcl draws lo_driver, shm_core and if_load as one cell with the kit's device generators (`magic::gencell`). One table at the top of the script gives every device's generator and size, with a MOS w as the width of one finger. Each net runs on its own horizontal metal4 track, and each pin drops to it on metal3 at a position given in the script, moved along the pin where it would come too close to another net's wire. The cell is 10087 um2 (figure mixer_core.area_um2 of `signoff run signoff/mixer_core.toml`).

![mixer_core](mixer_core_layout.png)

From the bottom: the PMOS load row, the cascode, the core pair with R_B, R_LU, R_LD and R_F beside it, the capacitor row, and the LO driver with its tail and bias on top. The load's gate filter fills the right edge. R_FL lies above the right end of the load row, next to R_F, and C_FL stands over it in four rows of six fingers beside C_IN and the driver.

## Matching

- M1 and M2 are one row of 14 fingers: a dummy at each end and ABBA ABBA ABBA between them. The generator puts the gate contacts of alternate fingers on top and below, so each gate net gets a bar on both sides of equal length.
- The driver pair is P N N P about the core pair's axis, over the tail in two halves (17 and 16 fingers). The tail's reference diode is in ptat_ref, and the tail and the bias replica have their gates on VTAIL.
- The PMOS load is one row of 40 fingers in the order A B B A R A B B A R R A B B A R A B B A (drain strips, two fingers each), so both halves and the reference share one centroid. The reference's 8 fingers have their gates on ILD and the halves' 32 on PG. Each gate net has its own bar above the row, PG nearest, as G1 and G2 have in the core pair.
- R_FL and C_FL are not matched. PG is a 1 Mohm node at low frequency, so it runs from the right end of the load row's gate bar to the filter on a short track of its own and crosses the IFI track once.
- C_LO, C_RF, R_B and the LO input capacitors are mirrored about the pair's axis. From the gate straps outwards G1 and G2 are mirror images; inside the interdigitated pair they cannot be, because both nets cross the axis, and their bars are equal in length instead. LDP and LDN run on adjacent tracks of equal length.

Every port of the subcircuit is labelled on metal4 in the top cell, the probed nets G1, G2, LDP, LDN and IFI included, and the cell has one VSS.

## Extraction

`signoff extract signoff/mixer_core.toml mixer_core` writes one device per finger with the capacitance of the wiring. The whole-mixer benches simulate the same netlist with each group of parallel fingers as one instance (layout/merge_fingers.py, design note "CPU time of the extracted core").

The table sums every extracted capacitor on each net, from `signoff extract signoff/mixer_core.toml mixer_core` on the layout that gave the area above.

| Net | Extracted capacitance (fF) | Schematic estimate before the layout (fF) |
|---|---|---|
| G1, G2 | 32.2 each | 20 |
| LDP, LDN | 38.5, 38.8 | 23 |
| IFI | 43.6 | 10 |
| RF | 15.5 | 14 |
| PG | 161 | none |
| VTAIL | 29.5 | none |

About 25 fF of each gate's 32 fF is what Magic extracts between the plates and the wiring over them for a 14 um and a 7 um MIM capacitor, beside the capacitance of the kit's MIM model itself. Whether that doubles part of the model's fringe was not checked. About half of the IFI figure couples to the range switch node, ILD and PG (13.3, 5.9 and 3.8 fF, design note "Load mirror coupling on the drawn core"). PG has 127 fF to VDD, beside the 8 pF of C_FL itself, and VTAIL 25 fF to VSS.

## Extraction against the schematic

The mixer bench at the CI corners without mismatch, once on the schematic of the core without any wiring (`signoff sim signoff/mixer.toml mixer --schematic`, at the commit that added this note) and once on the extracted core (the CI run of the same commit).

| Corner | HI gain, schematic (dB) | HI gain, extracted (dB) | Loss (dB) | LO gain, schematic (dB) | LO gain, extracted (dB) | Loss (dB) | LO at the gate, schematic / extracted (mV) |
|---|---|---|---|---|---|---|---|
| tt | 21.14 | 19.16 | 1.99 | 17.62 | 15.80 | 1.82 | 198 / 162 |
| ss_cold | 21.92 | 19.87 | 2.05 | 18.07 | 16.18 | 1.89 | 140 / 115 |
| ff_hot | 17.99 | 16.09 | 1.90 | 15.84 | 14.21 | 1.64 | 263 / 216 |
| slown_fastp_hot | 20.30 | 18.52 | 1.79 | 17.18 | 15.48 | 1.70 | 229 / 191 |
| ff_hot_high_rc | 19.16 | 16.64 | 2.53 | 16.79 | 14.59 | 2.20 | 192 / 156 |

- The extraction costs 1.6 to 2.5 dB of gain, mostly through the LO swing at the gates, which falls by about a fifth under the extracted gate, driver and capacitor-plate loads. The schematic here has no wire loads in the core at all; before the layout it carried estimates (20 fF per gate, 23 fF per driver output).
- The gain on the extracted core is at least 16.1 dB in the HI range and 14.2 dB in the LO range at every CI corner, above the 15 and 10 dB aimed at for the extracted core.

## Planted fault

tests/faults/layout_rf_cap_open.patch drops the RF drop of G2's RF coupling capacitor, as if its via stack had been left out. The [[fault]] entry of signoff/mixer_core.toml plants it in a copy, redraws the cell, and LVS must find the floating bottom plate.
