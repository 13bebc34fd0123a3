# rf_stage design notes

rf_stage sits between the RF pin and one channel's mixer_core in the quadrature mixer, so that neither channel's gates, which swing their capacitance and conductance at their own 2LO phase, reach the other channel through the shared RF node. It is a common-source nfet_01v8 stage with a cascode and a res_high_po load. The RF pin reaches M1's gate through C_IN, and the stage output reaches OUT, the core's two C_RF, through a high-pass that shunts the IF band to VSS.

The current is set by degeneration, not by M1's threshold. M1's source has R_S (4.7 kohm) to VSS, bypassed by 2.9 pF of MIM at the RF. The gate bias V_G and the cascode gate V_C come from a replica in iq_bias that both stages share: IB (5 uA from a pfet copy) flows through R_C into the diode-connected replica XMR, the same four fingers as M1, with R_SR (107 kohm) in its source. That sets V_G near 1.18 V at tt, and V_G less M1's gate-source voltage across R_S gives about 16 times IB in each stage. A threshold offset between M1 and XMR moves the current by dVth over about 0.44 V, and an error of IB moves it about 1.3 times, both stages alike. R_C lifts V_C above V_G. Each stage holds V_C with 1 pF of MIM at the RF, takes V_G to M1's gate through R_G (20 kohm), and keeps the replica's noise off the gate at 868 MHz with 0.52 pF at V_G. Power-down must pull V_G and V_C to VSS with the copy off: opening R_SR alone lifts V_G to VDD and turns the stage fully on (183.6 uA at tt, review of the built quadrature mixer).

The cascode is nfet_01v8_lvt, because the body effect on the stacked nfet_01v8 devices (M1's threshold near 0.8 V with its source at 0.38 V) left no headroom for the pfet copy that sources IB at 1.7 V (note "RF stage bias headroom at slown_fastp_hot").

At 868 MHz the output node is almost purely capacitive, mostly the core's two C_RF into their gates, so the gain approaches g_m over that capacitance as the load resistor grows. The IF shunt is 0.81 pF in series and 12.9 kohm from OUT to VSS, a corner near 15 MHz, which gives -17.6 dB at 2 MHz for 1.2 dB at 868 MHz. A 2 pF shunt lost more gain in its bottom plate than it saved in series reactance (note "RF stage gain with the IF shunt's bottom plate").

## Ports

| Pin | Direction | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V | 80 uA at tt from VDD |
| RF | input | AC coupled inside | the RF pin, 1 kohm source; two stages share it in the quadrature mixer |
| VG | input | about 1.18 V at tt | gate bias from the shared replica in iq_bias |
| VC | input | 1.23 to 1.39 V | cascode gate from the shared replica, R_C above VG |
| OUT | output | 0 V DC (12.9 kohm to VSS) | the core's RF port, the two C_RF |

## Devices

| Device | Size | Value at tt | Reason |
|---|---|---|---|
| M1 | nfet_01v8, 4 fingers of 4 x 0.15 um | 1.35 mS at 81 uA | 2.4 um2 of gate for the 1 kohm source |
| M2 | nfet_01v8_lvt, 4 fingers of 4 x 0.15 um | | cascode, headroom for the IB copy |
| XMR (in iq_bias) | nfet_01v8, as M1 | 5 uA | replica of M1 for V_G, shared by both stages |
| R_S | res_high_po 2.85 x 40 um | 4.70 kohm | degeneration, 0.38 V |
| C_S | cap_mim_m3_1 38 x 38 um | 2.91 pF | 63 ohm at 868 MHz |
| R_L | res_high_po 2.85 x 34 um | 4.02 kohm | load, W for matching |
| C_HP | cap_mim_m3_1 20 x 20 um | 0.81 pF | IF shunt, series |
| R_HP | res_high_po 1.41 x 55 um | 12.9 kohm | IF shunt to VSS |
| C_IN | cap_mim_m3_1 20 x 20 um | 0.81 pF | input coupling, 0.3 dB against the gate |
| R_G | res_high_po 0.35 x 19.1 um | 20.0 kohm | gate bias, corner near 10 MHz with C_IN |
| R_C (in iq_bias) | res_high_po 0.35 x 16 um | 16.9 kohm | cascode gate above V_G |
| R_SR (in iq_bias) | res_high_po 0.69 x 226 um | 107 kohm | replica degeneration |
| C_VC, C_VG | cap_mim_m3_1 22.4 and 16 um square | 1.02 and 0.52 pF | hold V_C and V_G at the RF, in each stage |

Every nfet sits in the kit's bin for W = 3 to 5 um and L = 0.15 to 0.18 um. The MIM area is about 3000 um2, 1440 um2 of it in C_S.

## Benches

The rf_stage bench loads the stage with the single mixer, its RF port on OUT, with the LO sources at DC 0, and takes V_G and V_C from iq_bias on the mixer's own VTAIL, so that IB follows R_REF and the PTAT law over the corners. The figures below ran on 311ad0e, when the stage held its own replica and took IB from a copy of ptat_ref's XMLO on the mixer's reference gate. Until the stage is drawn, estimated wire loads and bottom plates (0.04 fF/um2 under each MIM's bottom plate) stand in for the layout: the bench puts 21 fF on the RF pin and 10 fF on OUT, and the block itself carries 21 fF on the stage output and 3 fF on M1's gate. The stage's supply current is the mean of a 200 ns transient. The AC figures are:

- gain_db and phase_deg: OUT against the open-circuit RF source at 868 MHz, gate_gain_db and gate_phase_deg the same at the core gate G1.
- isolation_out_db and isolation_gate_db: an AC current into OUT, or into G1, against what reaches the RF pin at 866 MHz, as a positive number.
- supply_out_db and supply_gate_db: OUT and G1 against a ripple on both supplies at 2 MHz. supply_gate_stage_db is G1 with the ripple on the stage's own supply alone, with the bias held by its own quiet feed.

The rf_stage_pair bench of commit 311ad0e put four stages on one RF source, each into its own single mixer. Stages A and B took ideal PTAT currents, so their spread was the stages' own. Stages C and D took two XMLO copies on one reference gate. The bench was removed once the quadrature mixer's own mismatch run held the spread between the channels.

## Results

Every figure below comes from the schematic of rf_stage with the single mixer's extracted core as the load, on commit 311ad0e: `signoff sim signoff/mixer.toml rf_stage --corner tt,ss_cold,ff_hot,slown_fastp_hot,ff_hot_high_rc --out build/rfs/corners`.

| Corner | idd_ua | ib_ua | gain_db | phase_deg | gate_gain_db | isolation_out_db | isolation_gate_db | supply_out_db | supply_gate_db | supply_gate_stage_db | ib_headroom_v |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 85.9 | 4.97 | +0.79 | 108.7 | -4.16 | 59.2 | 65.6 | -18.0 | -18.0 | -47.7 | 0.53 |
| ss_cold | 62.0 | 3.67 | -0.36 | 103.7 | -4.78 | 61.0 | 66.9 | -16.2 | -17.2 | -44.9 | 0.47 |
| ff_hot | 115.5 | 6.60 | +1.41 | 114.7 | -4.16 | 57.2 | 64.3 | -20.1 | -18.9 | -50.7 | 0.58 |
| slown_fastp_hot | 112.9 | 6.54 | +0.90 | 111.0 | -3.74 | 58.7 | 64.9 | -18.1 | -18.1 | -47.7 | 0.31 |
| ff_hot_high_rc | 86.3 | 4.89 | -0.32 | 103.6 | -4.64 | 57.2 | 63.0 | -15.5 | -16.5 | -43.7 | 0.60 |

- idd_ua counted IB then. The current is PTAT like IB, so it rises by 1.35 from tt to ff_hot. Only the tt figure counts against the 90 uA per stage of the quadrature budget.
- For comparison, the single mixer on its own RF pin from the same source carries -2.27 dB on the pin and -6.6 to -7.7 dB at G1 over these corners (a reference deck beside the rf_stage bench on 311ad0e, not kept). The stage gives -0.36 to +1.41 dB at OUT, and G1 carries 2.0 to 3.6 dB more RF than with the pin alone.
- The supply ripple at G1 (-16.5 to -18.9 dB) is the LO driver's path through C_LO. What the stage adds at G1 lies 27 to 32 dB under it.
- The bias copy keeps 0.11 V over its saturation voltage at slown_fastp_hot, where its drain-source voltage is 0.31 V.

Over 10 mismatch samples at tt (`--samples 10`, same commit) the gain to OUT spreads from +0.31 to +1.07 dB (sigma 0.23 dB) and the current from 80.1 to 89.4 uA (sigma 2.7 uA), mostly from the single XMLO copy. The isolation moves by 0.1 dB.

The spread between two channels, from the rf_stage_pair bench over 20 mismatch samples at tt (same commit):

| Pair | Current ratio, sigma | Gain ratio, sigma | Gain ratio, worst | Phase difference, sigma | Phase difference, worst | Image rejection from these alone, worst of 20 |
|---|---|---|---|---|---|---|
| A, B (ideal IB) | 1.38 % | 0.089 dB | 0.19 dB | 0.17 deg | 0.35 deg | 38.9 dB |
| C, D (XMLO copies) | 3.70 % | 0.252 dB | 0.44 dB | 0.38 deg | 0.65 deg | 31.7 dB |

The copies themselves differ by 2.65 % (sigma), so they set most of the spread (note "RF stage spread from its bias copies"). The image rejection above uses the formula of the quadrature plan with each sample's gain ratio and phase difference, and counts nothing but the RF stages.

The rf_stage bench takes 2 to 3 s of CPU per corner or sample, and the pair bench about 6 s per sample.

In the quadrature mixer both stages take V_G and V_C from one replica in iq_bias on one pfet copy, so that neither the copy's nor the replica's mismatch reaches the ratio of the channels (note "Quadrature mixer"). The channels' isolation with the LO running is in that note, from the iq bench with both stages on one RF pin against each stage on its own source.

The stage is not drawn. Its schematic carries estimates of C_HP's bottom plate with the wire on X (21 fF) and of the gate wire (3 fF); the quadrature top's wire loads carry both C_IN bottom plates on the RF pin.
