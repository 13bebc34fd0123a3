# ptat_ref design notes

ptat_ref is a beta multiplier with K = 8. The unit device XM1 (nfet_01v8 W=20 L=1) is diode-connected, and the wide device XM2 (W=160 L=1) has R_REF in its source. Both bodies are at VSS. A pfet_01v8 mirror (W=10 L=2) closes the loop, with its diode XM4 on the XM2 side. At 5 uA the unit device sits near an inversion coefficient of 0.3 and the wide one near 0.04. Every output copies one of the two mirror gates: ILO copies the PMOS gate N2, while ILD (four copies of XM1, 20 uA at 27 C) and ISV (half a copy, 2.5 uA) copy the NMOS gate N1. ILD is four times I_REF so that the IF load's reference diode is a low impedance at the IF (design note "Load mirror coupling on the drawn core"). No separate NMOS diode branch is used, which keeps the block within its budget.

We did not cascode the core. At ss_cold the PMOS diode needs about 1.26 V of source-gate voltage, which leaves N2 at 0.44 V, so there is no room for a PMOS cascode. The long devices (L = 1 um NMOS, 2 um PMOS) keep I_LO within 2.4 % from 1.7 to 1.9 V at tt.

The architecture sized R_REF from I_REF = V_T ln 8 / R_REF, which gives 10.8 kohm. With this value the schematic ran at 6.87 uA at tt, not 5 uA. The drop across R_REF was 74 mV against 54 mV for V_T ln 8. We made both devices four times wider (deeper weak inversion), and the ratio only fell from 1.38 to 1.29 (plain ngspice runs, without the compatibility mode described below). Most of the excess therefore comes from the kit's BSIM4 model and not from moderate inversion. In that model the body effect in weak inversion is weaker than the n - 1 that would cancel the slope at the source. With the sizes used, the law that we measured is I_REF = 1.37 V_T ln 8 / R_REF. R_REF is 14.6 kohm (res_high_po W=0.69 L=29.9, head included), which gives 5.03 uA at tt. We kept the 5 uA target and not the 10.8 kohm value, because every client's budget and the LO swing assume 5 uA. This goes against finding 2 of the design review. The old 14 kohm value would have been close to right on this kit.

While N1 is low, the long pull-up XMS3 (pfet W=0.42 L=10, gate on N1) lifts KICK, and XMS1 draws current from the PMOS diode. Once N1 rises, XMS2 (a copy of XM1 at a quarter of its width) pulls KICK to a few mV, and XMS3 falls to about 0.1 uA because its own gate is now at N1. KICK settles at 0.7 mV (ss_cold), 4.7 mV (tt) and 12 mV (ff_hot), so XMS1 is off.

We removed XMS1 to test that the branch is needed. At tt the reference then stayed at zero after the 1 us ramp, and the bench exited with an error. With the 1 ms ramp it started from leakage.

XMVP, a copy of the PMOS diode XM4 in the same form (W = 10 um, nf = 2, 5 uA at 27 C), feeds the replica XMVR (nfet_01v8 W = 1 um, L = 0.15 um, 5 uA/um, between the cascode's 8 uA/um in HI and 4 uA/um in LO), which is stacked on R_VC (res_high_po, 0.69 x 150 um, about 71 kohm at tt). R_VC and R_REF are of the same material, so the drop on R_VC is a fixed multiple of V_T. A 1 pF MIM capacitor holds VCAS against the cascode's gate capacitance at the LO frequencies. VCAS comes out near 1.15 V at tt.

The ports need the following. The pin voltages come from the startup bench (ilo_pin_v, ild_pin_v, isv_pin_v) with the real clients, at the CI corners and the crossings.

| Pin | Direction | Current at tt | Pin voltage over the corners |
|---|---|---|---|
| VDD, VSS | supply | 15.2 uA own | 1.7 to 1.9 V |
| ILO | sources (pfet_01v8 output) | 5.02 uA | 0.75 to 0.85 V |
| ILD | sinks (nfet_01v8 output) | 20.0 uA | 0.36 to 0.72 V |
| ISV | sinks (nfet_01v8 output) | 2.51 uA | 0.38 to 0.75 V |
| VCAS | voltage, gate load only | 1.15 V | 1.03 to 1.27 V |

## Results

Every figure below comes from the startup bench with the 1 us ramp through `signoff sim` (ptat_ref as a schematic block, the extracted core as its load), at the commit that added this table. The 1 ms ramp's settling comes from the CI run of the same commit.

| Corner | settle_us | iref_ua | ild_ua | isv_ua | vcas_v | idd_ref_ua |
|---|---|---|---|---|---|---|
| tt | 1.00 | 5.02 | 20.0 | 2.51 | 1.152 | 15.2 |
| ss_cold | 1.01 | 3.70 | 14.2 | 1.77 | 1.143 | 11.1 |
| ff_hot | 0.99 | 6.68 | 27.2 | 3.44 | 1.179 | 20.4 |
| slown_fastp_hot | 1.00 | 6.69 | 26.7 | 3.31 | 1.271 | 20.2 |

- idd_ref_ua is the current through the block's own supply pin minus I_LO. ILD and ISV draw their current from their loads, not from this pin.
- The ILD pin sits at 0.36 V at ss_cold with resistors and capacitors low, and at 0.39 V at ss_cold. XMLD is in weak inversion there and stays saturated.
- ILD and ISV follow their pin voltage, because the NMOS copies see a different drain voltage from XM1.

The crossings are in the note "Corners, crossings and recovery".

Still open:

- The 5 uA design value rests on the 1.37 factor measured on this kit. It depends on the inversion level, so a resize of XM1 and XM2 needs R_REF trimmed again.
- Mismatch of the reference alone has not been run; the mixer bench prints ilo_ua, ild_ua and isv_ua over the CI run's 20 mismatch samples.
