# shm_core and if_load design notes

The core is two nfet_01v8 devices of 30 um at L = 0.15 um with their sources at VSS and their drains summed into one cascode (nfet_01v8, 20 um). Each gate takes the LO through 400 fF (cap_mim_m3_1, 14 um square, top plate at the gate), the RF through 100 fF (7 um square), and the servo's VB through 120 kohm of res_high_po. The bottom plates face the driver outputs and the RF pin, which are low-impedance nodes, so their parasitic capacitance loads the driver rather than the gate.

The IF load is a pfet_01v8 mirror of 6 x I_LD per half (two halves of 24 fingers at 2 um, L = 2 um), with a series pfet switch on half B that MODE drives through an inverter. R_LU and R_LD are 160 kohm each (res_high_po, 0.35 um wide), so they form 80 kohm at mid-supply and carry no net current there. A 0.13 pF shunt capacitor sits at IFI, and R_F (20 kohm) with C_F (0.2 pF) and the 0.3 pF load form the second section at the IF pin.

## Operating point with the LO running

We hold IFI at VDD/2 in the shm_core bench, drive the core with the real LO driver and bias, and set VB so that the mean core current equals the PMOS current. The table comes from that bench through `signoff sim signoff/mixer.toml shm_core` at each corner, on the schematic, at commit 8348392.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| I_tot, PMOS current (uA) | 60.6 | 42.9 | 82.4 |
| VB for I_tot with the LO running (V) | 0.574 | 0.662 | 0.487 |
| VB for I_tot without the LO (V) | 0.659 | 0.725 | 0.599 |
| LO at the gate (mV) | 160.1 | 119.8 | 208.1 |
| k_RF | 0.407 | 0.426 | 0.385 |
| g_mix (mS) | 0.399 | 0.359 | 0.387 |
| large-signal slope n | 2.43 | 2.32 | 2.83 |
| crest inversion coefficient | 0.85 | 0.95 | 1.40 |
| R_IF without the LO (kohm) | 78.6 | 89.0 | 52.7 |
| R_IF with the LO running (kohm) | 55.1 | 60.6 | 38.7 |

- The large-signal slope n is I_tot / (V_T dI_mean/dV_B) from two runs 60 mV apart. It is 2.3 to 2.8, against about 1.3 for the subthreshold slope, which is why g_mix is about a third of the exponential-law value.
- The crest inversion coefficient takes I_spec where gm n V_T / I has fallen to 0.618 on a DC sweep of the pair, and compares the peak of the summed drain current with one device's I_spec.
- R_IF with the LO running comes from a 10 mV, 2 MHz tone on IFI with the RF off. It is 30 % lower than without the LO, because the crest current pulls the cascode source down and the core devices leave saturation near the crest. k_RF x g_mix x R_IF with the LO running gives 19.0, 19.3 and 15.2 dB, within 0.6 dB of the mixer bench at each corner.
- The lowest gain is at ff_hot, where the resistors are low and the PMOS and core output resistances fall with temperature.

A higher VCAS would give the core more drain voltage at the crest and win back part of R_IF. The cascode source sits near 0.27 V at tt with the LO off.
