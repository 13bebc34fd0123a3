# ptat_ref design notes

ptat_ref is a beta multiplier with K = 8. The unit device XM1 (nfet_01v8 W=20 L=1) is diode-connected, and the wide device XM2 (W=160 L=1) has R_REF in its source. Both bodies are at VSS. A pfet_01v8 mirror (W=10 L=2) closes the loop, with its diode XM4 on the XM2 side. At 5 uA the unit device sits near an inversion coefficient of 0.3 and the wide one near 0.04. Every output copies one of the two mirror gates: ILO copies the PMOS gate N2, while ILD and ISV copy the NMOS gate N1. No separate NMOS diode branch is used, which keeps the block within its budget.

We did not cascode the core. At ss_cold the PMOS diode needs about 1.26 V of source-gate voltage, which leaves N2 at 0.44 V, so there is no room for a PMOS cascode. The long devices (L = 1 um NMOS, 2 um PMOS) keep I_LO within 2.4 % from 1.7 to 1.9 V at tt.

The architecture sized R_REF from I_REF = V_T ln 8 / R_REF, which gives 10.8 kohm. With this value the schematic ran at 6.87 uA at tt, not 5 uA. The drop across R_REF was 74 mV against 54 mV for V_T ln 8. We made both devices four times wider (deeper weak inversion), and the ratio only fell from 1.38 to 1.29 (plain ngspice runs, without the compatibility mode described below). Most of the excess therefore comes from the kit's BSIM4 model and not from moderate inversion. In that model the body effect in weak inversion is weaker than the n - 1 that would cancel the slope at the source. With the sizes used, the law that we measured is I_REF = 1.37 V_T ln 8 / R_REF. R_REF is 14.6 kohm (res_high_po W=0.69 L=29.9, head included), which gives 5.03 uA at tt. We kept the 5 uA target and not the 10.8 kohm value, because every client's budget and the LO swing assume 5 uA. This goes against finding 2 of the design review. The old 14 kohm value would have been close to right on this kit.

While N1 is low, the long pull-up XMS3 (pfet W=0.42 L=10, gate on N1) lifts KICK, and XMS1 draws current from the PMOS diode. Once N1 rises, XMS2 (a copy of XM1 at a quarter of its width) pulls KICK to a few mV, and XMS3 falls to about 0.1 uA because its own gate is now at N1. KICK settles at 0.7 mV (ss_cold), 4.7 mV (tt) and 12 mV (ff_hot), so XMS1 is off.

We removed XMS1 to test that the branch is needed. At tt the reference then stayed at zero after the 1 us ramp, and the bench exited with an error. With the 1 ms ramp it started from leakage.

XMVP feeds 2.5 uA into the replica XMVR (nfet_01v8 W=1 L=0.15, 2.5 uA/um against 3 uA/um in the cascode in HI and 1.5 uA/um in LO), which is stacked on R_VC (res_high_po W=0.69 L=223, about 106 kohm). R_VC and R_REF are of the same material, so the drop on R_VC is a fixed multiple of V_T. A 1 pF MIM capacitor holds VCAS against the cascode's Cgs at the LO frequencies.

VCAS comes out near 1.01 V and not the 0.85 V of the architecture. With its source at 0.27 V (body effect included), the cascode at 60 uA needs 0.74 V of gate-source voltage. A VCAS of 0.85 V would leave only about 0.1 V across the core pair.

Because the drop is PTAT, the cascode source is not inside 0.25 to 0.3 V at every corner. In HI it is 0.230 V (ss_cold), 0.273 V (tt) and 0.330 V (ff_hot). In LO it is 24 to 36 mV higher (0.255, 0.304 and 0.366 V). The saturation voltage of the core pair also scales with V_T, so the margin in units of V_T stays about the same. To reach 0.25 V at ss_cold, R_VC must be about 9 % longer (L = 243), which puts ff_hot LO near 0.40 V.

The ports need the following.

| Pin | Direction | Current at tt | Needs |
|---|---|---|---|
| VDD, VSS | supply | 12.7 uA own | 1.7 to 1.9 V |
| ILO | sources (pfet_01v8 output) | 5.03 uA | 0.4 to 1.2 V as planned, 0.65 to 0.71 V in the bench |
| ILD | sinks (nfet_01v8 output) | 5.07 uA | 0.5 to 1.5 V as planned, 0.45 to 0.78 V in the bench |
| ISV | sinks (nfet_01v8 output) | 2.56 uA | 0.5 to 1.5 V as planned, 0.50 to 0.86 V in the bench |
| VCAS | voltage, gate load only | 1.01 V | about 120 kohm source impedance at DC, 1 pF on chip |

## Results

Every figure below comes from the schematic, simulated with the startup bench through `signoff sim` at each corner and ramp. The settled figures did not change with the ramp.

| Corner | settle_us, 1 us ramp | settle_us, 1 ms ramp | iref_ua | ild_ua | isv_ua | vcas_v | idd_ref_ua | Cascode source, HI |
|---|---|---|---|---|---|---|---|---|
| tt | 1.00 | 797 | 5.03 | 5.07 | 2.56 | 1.009 | 12.7 | 0.273 V |
| ss_cold | 1.01 | 845 | 3.71 | 3.59 | 1.80 | 1.023 | 9.3 | 0.230 V |
| ff_hot | 1.00 | 764 | 6.70 | 6.90 | 3.50 | 1.015 | 17.1 | 0.330 V |

- idd_ref_ua is the current through the block's own supply pin minus I_LO. It contains both core branches, the VCAS branch and the start-up pull-up. ILD and ISV draw their current from their loads, not from this pin. The 12.7 uA at tt is within the 15 uA budget.
- With the 1 ms ramp, I_LO is within 5 % once VDD passes 1.43 to 1.45 V, which is at 760 to 850 us.
- ILD and ISV follow their pin voltage, because the NMOS copies see 0.45 to 0.86 V against 0.55 to 0.64 V on XM1. They are 3 % under I_LO at ss_cold and 3 % over it at ff_hot.
- With the client load of the bench, the ILD pin sits at 0.45 V at ss_cold, under the 0.5 V stated for it. The output still works there.
- The cascode source voltages come from a non-figure line of the bench. In that bench a sink of 12 times I_LD stands for the core pair. The LO values were run with 6 times I_LD in a copy of the deck.
- With `--at ramp_us`, signoff applies one ramp to both rows, so it reports the other ramp's row as missed or not measured. Only the row that matches the ramp counts.

We also ran the signoff deck in plain ngspice at the crossings (1 us ramp unless stated). We set `ngbehavior=hsa` as signoff does, because without it the results differ by about 1 %.

| Process, resistors, temperature, VDD | iref_ua | settle_us | Cascode source |
|---|---|---|---|
| ff, low, 85 C, 1.7 V | 6.56 | 1.00 (787 with 1 ms) | 0.318 V |
| ss, low, -40 C, 1.7 V | 5.06 | 1.00 | 0.236 V |
| ff, high, 85 C, 1.9 V | 4.96 | 1.00 | 0.328 V |
| ss, high, -40 C, 1.9 V | 3.82 | 1.01 (826 with 1 ms) | 0.239 V |
| tt, 1.7 V and 1.9 V | 4.97 and 5.09 | 1.00 | 0.268 and 0.278 V |

Still open:

- The 5 uA design value rests on the 1.37 factor that we measured on this kit. It depends on the inversion level, so a resize of XM1 and XM2 needs R_REF trimmed again.
- The cascode source range and VCAS of about 1.0 V should be checked against the shm_core bench once that bench uses ptat_ref in place of its 0.85 V source.
- Mismatch has not been run. The NMOS outputs copy a weak-inversion device, which will have the largest spread.
