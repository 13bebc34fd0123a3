# ptat_ref design notes

ptat_ref is a beta multiplier with K = 8. The unit device XM1 (nfet_01v8 W=20 L=1) is diode-connected, and the wide device XM2 (W=160 L=1) has R_REF in its source. Both bodies are at VSS. A pfet_01v8 mirror (W=10 L=2) closes the loop, with its diode XM4 on the XM2 side. At 5 uA the unit device sits near an inversion coefficient of 0.3 and the wide one near 0.04. Every output copies one of the two mirror gates: I_LO (XMLO, into the LO tail's reference diode) copies the PMOS gate N2, while ILD (four copies of XM1, 20 uA at 27 C) and ISV (half a copy, 2.5 uA) copy the NMOS gate N1. ILD is four times I_REF so that the IF load's reference diode is a low impedance at the IF (design note "Load mirror coupling on the drawn core"); since the load's gate is filtered, that matters less. No separate NMOS diode branch is used, which keeps the block within its budget.

We did not cascode the core. At ss_cold the PMOS diode needs about 1.26 V of source-gate voltage, which leaves N2 at 0.44 V, so there is no room for a PMOS cascode. The long devices (L = 1 um NMOS, 2 um PMOS) keep I_LO within 2.4 % from 1.7 to 1.9 V at tt.

The architecture sized R_REF from I_REF = V_T ln 8 / R_REF, which gives 10.8 kohm. With this value the schematic ran at 6.87 uA at tt, not 5 uA. The drop across R_REF was 74 mV against 54 mV for V_T ln 8. We made both devices four times wider (deeper weak inversion), and the ratio only fell from 1.38 to 1.29 (plain ngspice runs, without the compatibility mode described below). Most of the excess therefore comes from the kit's BSIM4 model and not from moderate inversion. In that model the body effect in weak inversion is weaker than the n - 1 that would cancel the slope at the source. With the sizes used, the law that we measured is I_REF = 1.37 V_T ln 8 / R_REF. R_REF is 14.6 kohm (res_high_po W=0.69 L=29.9, head included), which gives 5.03 uA at tt. We kept the 5 uA target and not the 10.8 kohm value, because every client's budget and the LO swing assume 5 uA. This goes against finding 2 of the design review. The old 14 kohm value would have been close to right on this kit.

While N1 is low, the long pull-up XMS3 (pfet W=0.42 L=10, gate on N1) lifts KICK, and XMS1 draws current from the PMOS diode. Once N1 rises, XMS2 (a copy of XM1 at a quarter of its width) pulls KICK to a few mV, and XMS3 falls to about 0.1 uA because its own gate is now at N1. KICK settles at 0.7 mV (ss_cold), 4.7 mV (tt) and 12 mV (ff_hot), so XMS1 is off.

We removed XMS1 to test that the branch is needed. At tt the reference then stayed at zero after the 1 us ramp, and the bench exited with an error. With the 1 ms ramp it started from leakage.

XMVP, a copy of the PMOS diode XM4 in the same form (W = 10 um, nf = 2, 5 uA at 27 C), feeds the replica XMVR (nfet_01v8 W = 1 um, L = 0.15 um, 5 uA/um, between the cascode's 8 uA/um in HI and 4 uA/um in LO), which is stacked on R_VC (res_high_po, 0.69 x 150 um, about 71 kohm at tt). R_VC and R_REF are of the same material, so the drop on R_VC is a fixed multiple of V_T. A 1 pF MIM capacitor holds VCAS against the cascode's gate capacitance at the LO frequencies. VCAS comes out near 1.15 V at tt.

## Filtered outputs

The LO tail's reference diode XMREF (nfet_01v8, one 1 x 1 um finger, the unit of the driver's tail) sits in this block and takes I_LO from XMLO. Its gate reaches the tail as VTAIL through 1 Mohm of res_high_po (0.35 x 1000 um) with about 8 pF of nfet_01v8 gate capacitance to VSS (22 fingers of 10 x 5 um). The replica's node VCD reaches VCAS the same way, beside the 1 pF MIM that holds VCAS at the LO frequencies. Both corners lie near 20 kHz, so the beta multiplier's noise and the filter resistors' own stay out of the 2 MHz IF (note "Noise"). Both gate capacitors stay in inversion at every corner, 7.8 to 8.4 pF. The diode sits here rather than in the driver so that the quadrature version's two drivers can share it: their tails then copy one reference, and its own mismatch cancels in the ratio of their LO amplitudes.

The ports need the following. The pin voltages come from the startup bench (vtail_v, ild_pin_v, isv_pin_v) with the real clients at the CI corners (release run of commit afc3cc4).

| Pin | Direction | Current at tt | Pin voltage over the corners |
|---|---|---|---|
| VDD, VSS | supply | 20.2 uA own, I_LO included | 1.7 to 1.9 V |
| VTAIL | voltage, gate load only (the driver's tail and bias replica) | none | 0.75 to 0.85 V |
| ILD | sinks (nfet_01v8 output) | 20.0 uA | 0.39 to 0.72 V |
| ISV | sinks (nfet_01v8 output) | 2.51 uA | 0.41 to 0.75 V |
| VCAS | voltage, gate load only | 1.15 V | 1.14 to 1.27 V |

## Results

Every figure below comes from the startup bench with the 1 us ramp in `signoff run signoff/mixer.toml --release` on commit afc3cc4 (ptat_ref as a schematic block, the extracted core as its load). The bench reads I_REF as a quarter of I_LD, because I_LO now ends in XMREF inside the block. vtail_settle_us and vcas_settle_us are the times from the ramp's start until the filtered gates stay within 1 mV of their final value.

| Corner | settle_us | iref_ua | ild_ua | isv_ua | vcas_v | vtail_v | vtail_settle_us | vcas_settle_us | idd_ref_ua |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.02 | 5.01 | 20.0 | 2.51 | 1.152 | 0.795 | 51.6 | 71.8 | 20.2 |
| ss_cold | 1.03 | 3.56 | 14.2 | 1.77 | 1.143 | 0.820 | 55.1 | 74.2 | 14.8 |
| ff_hot | 1.00 | 6.79 | 27.2 | 3.44 | 1.179 | 0.785 | 47.4 | 63.4 | 27.1 |
| slown_fastp_hot | 1.01 | 6.68 | 26.7 | 3.31 | 1.271 | 0.849 | 46.7 | 65.8 | 26.9 |
| ff_hot_high_rc | 1.02 | 5.08 | 20.3 | 2.57 | 1.153 | 0.746 | 61.3 | 83.4 | 20.2 |

- idd_ref_ua is the current through the block's own supply pin. ILD and ISV draw their current from their loads, not from this pin.
- XMLD is in weak inversion at ss_cold with its pin at 0.39 V, and stays saturated.
- ILD and ISV follow their pin voltage, because the NMOS copies see a different drain voltage from XM1. A quarter of I_LD reads 3.56 uA at ss_cold where I_LO, the PMOS copy, reads 3.70 uA (mixer bench, ilo_ua).
- The bias filters settle for 50 to 80 us after power-up, which a wake-up from power-down must bypass.

The crossings are in the note "Corners, crossings and recovery".

Still open:

- The 5 uA design value rests on the 1.37 factor measured on this kit. It depends on the inversion level, so a resize of XM1 and XM2 needs R_REF trimmed again.
- Mismatch of the reference alone has not been run; the mixer bench prints ilo_ua, ild_ua and isv_ua over the CI run's 20 mismatch samples.
- The crossings have not been run since the filters were added.
