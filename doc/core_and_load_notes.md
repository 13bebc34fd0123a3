# shm_core and if_load design notes

The core is two nfet_01v8 devices of six 5 um fingers at L = 0.15 um with their sources at VSS and their drains summed into one cascode (nfet_01v8, two 5 um fingers at L = 0.35 um). Each gate takes the LO through 400 fF (cap_mim_m3_1, 14 um square, top plate at the gate), the RF through 100 fF (7 um square), and the servo's VB through R_B (res_high_po, 0.35 x 17.5 um, about 18 kohm at tt). The resistor values here come from plain ngspice operating points of each resistor at 27 C. R_B was 35 kohm until its thermal noise at the gates became the largest source left after the bias filters (note "Noise"). The bottom plates face the driver outputs and the RF pin, which are low-impedance nodes, so their parasitic capacitance loads the driver rather than the gate.

The IF load is a pfet_01v8 mirror with two halves of 16 fingers (2 um at L = 2 um) and a reference of 8 such fingers, fed 20 uA (4 x I_REF) from ptat_ref, so each half carries 40 uA at 27 C. The halves' gate PG is the reference's gate through 1 Mohm (res_high_po, 0.35 x 1000 um), with about 8 pF of pfet_01v8 gate capacitance (24 fingers of 10 x 5 um) from PG to VDD, a corner near 20 kHz that keeps the reference's and the resistor's noise out of the IF band. The capacitor also holds PG against the halves' drain-gate coupling from IFI. A series pfet switch on half B, driven by MODE through an inverter, turns that half off in the LO range. R_LU and R_LD (res_high_po, 0.35 x 94 um, 94.5 kohm each at tt) form a mid-supply source at IFI and carry no net current there. R_F (0.35 x 8.5 um, 9.4 kohm) leads to the IF pin, where the 0.3 pF load closes the second section. IFI carries no shunt capacitor, so that the first IF pole stays near 7 MHz (design note "IF band tilt").

## Operating point with the LO running

The shm_core bench holds IFI at VDD/2, drives the core with the real LO driver and bias, and sets VB so that the mean core current equals the PMOS current. The table comes from `signoff sim signoff/mixer.toml shm_core` at the CI corners on commit afc3cc4, on the schematic blocks (the bench instantiates the leaf cells), with R_B at 17.5 kohm and the filtered bias.

| Figure | tt | ss_cold | ff_hot | slown_fastp_hot |
|---|---|---|---|---|
| I_tot, PMOS current (uA) | 79.7 | 56.5 | 108.3 | 106.4 |
| VB for I_tot with the LO running (V) | 0.591 | 0.681 | 0.505 | 0.593 |
| LO at the gate (mV) | 155.3 | 110.5 | 207.2 | 185.0 |
| k_RF | 0.393 | 0.413 | 0.371 | 0.396 |
| g_mix (mS) | 0.494 | 0.456 | 0.428 | 0.544 |
| large-signal slope n | 2.56 | 2.35 | 3.15 | 2.63 |
| crest inversion coefficient | 1.39 | 1.30 | 2.41 | 1.35 |
| R_IF without the LO (kohm) | 44.9 | 49.0 | 38.4 | 38.3 |
| R_IF with the LO running (kohm) | 42.4 | 47.2 | 35.7 | 35.5 |
| PMOS half over reference (half_ratio) | 1.992 | 1.990 | 1.994 | 1.991 |
| range switch drop, HI, LO off (mV) | 141 | 290 | 80 | 103 |

- The large-signal slope n is I_tot / (V_T dI_mean/dV_B) from two runs 60 mV apart. It is 2.35 to 3.15, against about 1.3 for the subthreshold slope, which is why g_mix is about a third of the exponential-law value.
- The crest inversion coefficient takes I_spec where gm n V_T / I has fallen to 0.618 on a DC sweep of the pair, and compares the peak of the summed drain current with one device's I_spec. At ff_hot the crest reaches moderate inversion.
- R_IF with the LO running comes from a 10 mV, 2 MHz tone on IFI with the RF off. The L = 0.35 um cascode keeps the core's share small. With an L = 0.15 um cascode R_IF at ff_hot was about 30 kohm (design note "Cascode length at ff_hot").
- The range switch (four 2 um fingers at L = 0.15 um) drops 80 to 290 mV in HI. At ss_cold it runs saturated, as a cascode of half B, which still leaves half B about 0.55 V of source-drain voltage.
- The half ratio is 2 within 0.5 % at every corner, because halves and reference are copies of one finger (design note "Finger counts and the kit's threshold shift").
