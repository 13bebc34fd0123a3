# menhalflo-mixer

menhalflo-mixer is a sub-harmonic downconversion mixer IP for an 868 MHz low-power receiver in SKY130. The 868 MHz RF mixes with the second harmonic of a 433 MHz LO to a 2 MHz IF, so the synthesizer runs at half the RF. A balanced pair of nfet_01v8 devices in weak inversion takes the LO in antiphase at its gates and the RF in phase. The fundamental products cancel in the summed drain current, while the 2LO - RF product adds, so the pair needs neither an LO doubler nor an IF buffer. The HI range gives at least 12 dB of voltage conversion gain for at most 400 uA with the LO driver, and the LO range halves the core current.

```
            VDD                                              VDD
             |                                                |
   +---------+---------+                        +-------------+-----------+
   | ptat_ref          |-VTAIL--+               | if_load                 |
   | beta multiplier,  |--I_LD--|--------------->  RC to PMOS halves <------ MODE
   | start-up, tail    |--I_SV--|--+            |  R_LU, R_LD at IFI       |
   | ref, RC filters   |        |  |            |  R_F to the IF pin       |---- IF
   +-------------------+        |  |            |                          |
                                |  |            +------------+------------+
 LOP --+  +---------------+     |  |                         | IFI
       +->| lo_driver     | LDP -C_LO-> G1 --+        cascode M3 (VCAS)
 LON --+  | pair, R_D,    | LDN -C_LO-> G2 --|--+            |
          | PTAT tail     |  RF -C_RF-> G1,G2|  |     M1, M2 (shm_core)
          +---------------+                  |  |
           mixer_core (drawn): lo_driver, shm_core, if_load
                             VB -R_B-> G1, G2+--+
                              ^
                     +--------+-------------+
                     | dc_servo             |<------------- IFI
                     | OTA, VREF, C_C,      |<------------- MODE
                     | output filter, assist|
                     +----------------------+
```

The core current is PTAT, and an exponential pair's mixing transconductance is I_tot/(n V_T) times I2(x)/I0(x), so the gain is set by a ratio of like resistors. The LO driver's tail is PTAT as well, which holds the LO swing over temperature. The DC servo holds the IF node at mid-supply through the core gate bias. Its loop crosses over at 140 to 250 kHz with the LO off and somewhat lower with the LO running, and an RC section at its output turns the loop's residue at the IF to near -270 degrees, where it barely moves the gain. A 2 Mohm filter at the OTA's input keeps a large IF from being rectified in the input pair, and MODE doubles the servo's transconductance in the LO range, where the core gain is halved. After the LO starts, a slew assist pulls VB down once IFI has stayed below 0.4 VDD for 0.4 to 1 us, so it ignores the troughs of a large IF and releases as soon as IFI rises past the threshold. IF settles within 3 mV of its final level 5.6 to 8.7 us after the LO starts over the CI corners in both ranges (recovery bench on commit 7c35dd8, before the servo's tails were rebuilt, extracted core, note "Corners, crossings and recovery"), a characteristic with no limit, and 40 mV of RF moves the IF DC by under 3 mV (note "Large-signal record").

Every bias mirror whose output current flows in the signal path takes its gate through an RC filter with its corner near 20 kHz: the LO tail (its reference diode sits in ptat_ref, which hands the filtered gate voltage VTAIL to the driver), the load halves and the cascode gate. With a smaller R_B and the servo's output filter kept quiet, the IF output noise at 2 MHz fell from 6.75 uV/sqrt(Hz) to 0.84 to 0.91 uV/sqrt(Hz), a double-sideband noise figure of 24.1 to 27.9 dB against the 1 kohm source (CI run of commit 7809b26, extracted core, an estimate). The noise bench estimates it from a LO-off `.noise` run with the main bias paths counted through their transfer with the LO running (note "Noise").

mixer_core (lo_driver, shm_core and if_load) is drawn by layout/mixer_core.tcl on the kit's device generators and simulated from its extraction. ptat_ref and dc_servo are still schematic blocks. model/shm_pair.va is the Verilog-A model of the pair and its load, with parameters from block runs of the drawn core at each corner. The datasheet (doc/datasheet.md) gives the characteristics, modes, recovery times and plots.

The IP has no clocked logic (MODE is a static pin), so there is no RTL, no logic bench and no OpenROAD flow.

## Quadrature version

menhalflo_iq (circuits/menhalflo_iq.spice) is the IP for a receiver that rejects the image of its 2 MHz low IF in the IF, where no filter ahead of the mixer can reach it. It holds two channels of the same blocks: the I channel's core takes the LO at 0 and 180 degrees, the Q channel's at 45 and 225 degrees (four phases of an octature LO), so that their 2LO products, and the two IF outputs, are 90 degrees apart. Each channel has an RF stage of its own (rf_stage, a cascoded common-source nfet with 4.7 kohm of degeneration and a high-pass to its core that shunts the IF band), because two cores on one RF pin modulate it at their own 2LO phases and convert each other's: 5.85 degrees of phase error and 25.8 dB of image rejection without stages, against -0.06 degrees and 61.4 dB with them (iq bench at tt, note "Quadrature mixer"). Both LO drivers' tails sit on ptat_ref's one filtered VTAIL, both cores' load reference pins are tied, and both RF stages take their bias from one replica in iq_bias, so that the references' own mismatch cancels in the ratio of the channels. iq_bias also carries the second channel's load and servo bias, so ptat_ref and the single mixer are unchanged.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V, one ground |
| RF | input | 868 MHz from the LNA, characterised from a 1 kohm source, AC coupled inside each RF stage |
| LOIP, LOIN | input | 433 MHz at 0 and 180 degrees, 0.4 V peak differential from 100 ohm, AC coupled inside |
| LOQP, LOQN | input | 433 MHz at 45 and 225 degrees, the same level |
| MODE | input | static CMOS level, HI range when high, both channels |
| IF_I, IF_Q | output | the two IF outputs at mid-supply DC, characterised into 0.3 pF each |

The power-down pin EN of the plan is not built yet.

Supply current of each block at tt in the HI range with the LO running, from a 1.5 us lab run of the iq bench's warm deck with each block on a supply source of its own (commit 9ffc125, whose circuits are those of the CI run, schematic blocks and extracted cores):

| Block | Current (uA) |
|---|---|
| ptat_ref | 20.2 |
| iq_bias (the RF stages' replica, its pfet diode and copy) | 9.9 |
| rf_stage I, rf_stage Q | 80.2 each |
| dc_servo I, dc_servo Q | 4.9, 4.4 |
| mixer_core I, mixer_core Q (LO driver, core and load, with the shared load reference) | 273.9 each |
| Total | 747.8 |

The row iq_idd_hi allows 800 uA at tt, so 52 uA remain. The 700 uA aim is missed; it needs RF stages at about half their current, for example complementary current-reuse stages. Every current follows the one reference, so over 10 mismatch samples at tt the total spreads from 694 to 836 uA (sigma 45 uA, CI run of 7809b26); the specification sets the supply current at typical without mismatch.

## Results

The table gives the worst figure of each row over the CI corners (tt, ss_cold, ff_hot, slown_fastp_hot and ff_hot_high_rc). They come from the CI run (`.ci/run` on a clean clone) of commit 7809b26, SIGNOFF PASS for both configurations; the same figures came from the iq bench on 7aacdac and the CI run of deae8bb, whose circuits and benches are those of 7809b26 for the quadrature and the single mixer respectively. Every whole-mixer figure comes from the extracted core (capacitance only) with ptat_ref, dc_servo, rf_stage and iq_bias as schematic blocks; signoff's own table labels them "met on the schematic" because those blocks are not drawn. The datasheet (doc/datasheet.md) gives minimum, typical and maximum figures with their runs.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Main function, HI gain at typical | at least 12 dB | 18.62 dB | tt | extracted core |
| Conversion gain, HI range | at least 12 dB | 15.52 dB | ff_hot (19.36 at ss_cold, 18.62 at tt) | extracted core |
| Conversion gain, LO range | at least 5 dB | 13.69 dB | ff_hot (15.64 at ss_cold, 15.26 at tt) | extracted core |
| LO at 433 MHz at the IF output, below the per-gate LO | at least 30 dB | 35.32 dB | tt, worst of 20 mismatch samples | extracted core |
| Supply current, HI range | at most 400 uA | 300.0 uA | tt | extracted core |
| Supply current, LO range | at most 340 uA | 260.2 uA | tt | extracted core |
| IF output DC less half the supply, both ranges | within 40 mV | -3.55 mV | ff_hot, HI range | extracted core |
| IF output DC, HI range, mismatch (project row) | within 40 mV | -15.30 mV | tt, worst of 20 samples | extracted core |
| IF output DC, HI range, standard deviation over the samples (project row) | at most 8 mV | 5.83 mV | tt, 20 samples | extracted core |
| IF gain spread over 1.5 to 2.5 MHz, both ranges (project row, mixer bench) | at most 0.5 dB | 0.401 dB | ff_hot, LO range (0.21 to 0.37 elsewhere) | extracted core |
| IF output noise at 2 MHz, HI range (project row) | at most 1500 nV/sqrt(Hz) | 908 nV/sqrt(Hz) | tt (837 to 896 elsewhere) | estimate, extracted core |
| DC servo phase margin, both ranges, the lower of LO off and LO running | at least 45 deg | 50.4 deg | tt, LO range, LO off (54.2 with the LO running) | extracted core |
| PTAT reference settling, 1 us ramp | at most 10 us | 1.03 us | ss_cold | schematic ptat_ref, extracted core as load |
| PTAT reference settling, 1 ms ramp | at most 1010 us | 922 us | ss_cold | schematic ptat_ref, extracted core as load |
| PTAT reference current | at least 1 uA | 3.56 uA | ss_cold | schematic ptat_ref, extracted core as load |
| Model less transistors, HI gain | within 1 dB | +0.88 dB | ff_hot (+0.24 to +0.34 elsewhere) | model, parameters from the extracted core |
| Model HI gain at typical (project row) | at least 12 dB | 18.95 dB | tt | model |
| Model less transistors, HI gain at 90 mV of RF (project row) | within 1 dB | +0.10 dB | tt | model against extracted core |
| Transistors' compression at 90 mV of RF (project row) | at least 1 dB | 1.81 dB | tt | extracted core |
| LO amplitude at the weaker gate, drawn core (project row, signoff/mixer_core.toml) | at least 100 mV | 116.2 mV | ss_cold | extracted core |
| RF amplitude at 1 dB compression (stretch) | at least 10 mV | 50.7 mV | slown_fastp_hot | model with its IF limit |
| LO feedthrough (stretch) | at least 40 dB | 35.32 dB, missed | tt, 3 of 20 samples under 40 dB | extracted core |
| Quadrature: each channel's gain, HI range (project row) | at least 12 dB | 17.77 dB | ff_hot_high_rc (20.88 at tt) | extracted cores |
| Quadrature: each channel's gain, LO range (project row) | at least 5 dB | 16.56 dB | ff_hot (16.85 at ss_cold, 17.60 at tt) | extracted cores |
| Quadrature: gain ratio Q/I, HI range (project row) | within 0.2 dB | -0.018 dB | ff_hot | extracted cores |
| Quadrature: gain ratio Q/I, LO range (project row) | within 0.2 dB | -0.018 dB | ff_hot | extracted cores |
| Quadrature: phase of Q against I less 90 degrees, HI range (project row) | within 1.5 deg | -0.30 deg | ff_hot_high_rc | extracted cores |
| Quadrature: phase error, LO range (project row) | within 1.5 deg | -0.18 deg | ss_cold | extracted cores |
| Quadrature: image rejection from ratio and phase, HI range (project row) | at least 30 dB | 38.7 dB | tt, worst of 10 mismatch samples (51.3 to 59.6 dB at the corners) | extracted cores |
| Quadrature: 433 MHz at each IF pin below its per-gate LO, HI range (project row) | at least 30 dB | 38.1 dB | tt, worst of 10 samples | extracted cores |
| Quadrature: IF DC less half the supply, HI range, corners and samples (project row) | within 40 mV | -17.8 mV | tt, worst of 10 samples | extracted cores |
| Quadrature: IF DC less half the supply, LO range (project row) | within 40 mV | -3.40 mV | ff_hot | extracted cores |
| Quadrature: supply current, HI range (project row) | at most 800 uA | 747.8 uA | tt | extracted cores |

The tightest rows are the model's agreement at ff_hot, 0.12 dB inside its limit (the 0.5 dB aim is missed there), the IF gain spread at ff_hot in the LO range, 0.10 dB inside the project row's limit, the servo's phase margin, 5.4 degrees above its limit with the LO off, and the LO feedthrough in the worst mismatch sample, 5.3 dB above its limit. The servo's tails were rebuilt for a smaller IF DC spread (5.8 mV sigma against 10.6 mV, note "dc_servo design notes"); ngspice draws a sample's mismatch in the netlist's instance order, so the two added devices drew every core and driver device again, and the samples of runs before and after can only be compared as distributions. That most likely explains why the worst LO feedthrough sample moved from 31.6 dB (fbe3624) to 35.3 dB with no change to the core. The noise row is met with 590 nV/sqrt(Hz) to spare, and its 750 nV/sqrt(Hz) aim is missed at every corner. The LO feedthrough stretch row (40 dB) is missed by 3 of the 20 mismatch samples. The quadrature mixer meets its image-rejection aim of 35 dB in all 10 samples and misses its 700 uA aim (747.8 uA). Both planted circuit faults and the layout fault are caught.

The mixer bench starts the LO from the LO-off operating point, opens its 4 us window 10 us later and fails a window whose halves differ by more than 1 mV; in the CI run they differed by -0.19 to +0.11 mV. The iq bench starts both channels from each channel's own bias with the LO running and fails a window whose halves differ by more than 1 mV; they differ by at most 0.71 mV (note "Quadrature mixer").

Figures outside CI (the crossings, the LO-range mismatch run, recovery and power-up) are in the note "Corners, crossings and recovery", each with its run; recovery and power-up were run again on the redesigned servo, but not after its tails were rebuilt, and the crossings and the LO-range mismatch run were not. The layout and its extraction are in the note "mixer_core layout", the model's records in the note "Model sweeps at tt", the transistors' large-signal record in the note "Large-signal record", the noise estimate in the note "Noise", and the quadrature version in the notes "Quadrature mixer" and "rf_stage design notes". signoff/pending holds what is not met or not built, and doc/design_review.rst gives the test or run that covers each finding of the reviews.

## Commands

The test command, which CI runs through `.ci/run`:

```
make test
```

It builds a Python environment in build/venv (numpy, scipy, matplotlib and pytest from PyPI), draws mixer_core with Magic, extracts it through `signoff extract`, runs the measurement tests, and runs `signoff run` on every configuration in signoff/. signoff/pending lists every figure not yet met and every part not yet built, and CI prints it.

| Command | What it runs |
|---|---|
| `make` | prints the targets |
| `make typ MODE=HI` (or `MODE=LO`) | the whole mixer at typical: conversion gain at IF offsets of 1.5, 2 and 2.5 MHz and its spread, LO feedthrough at the IF port, IF DC level and supply current |
| `make corners` | the mixer bench at the CI corners in both ranges |
| `make mc MODE=HI` (or `MODE=LO`) | the mixer bench over 20 fixed-seed mismatch samples at typical |
| `make iq MODE=HI` (or `MODE=LO`) | the quadrature mixer at typical: each channel's gain, the gain ratio Q/I, the phase error, the image rejection they give, each channel's IF DC and LO feedthrough, the supply current |
| `make mc-iq` | the iq bench over 10 fixed-seed mismatch samples at typical, HI |
| `make if-dc-groups` | the single mixer's IF DC spread at the LO-off operating point from each group of devices alone, outside CI (`IF_DC_SAMPLES` sets the sample count) |
| `make blocks` | the block benches at typical: startup, ota, lo_driver, shm_core, servo_loop |
| `make noise` | the noise bench at the CI corners in the HI range |
| `make noise-figure` | the noise figure at each CI corner from the noise and gain rows of the last `signoff run` of signoff/mixer.toml |
| `make crossings` | block benches, servo loop and mixer at the crossings of signoff/crossings/mixer_crossings.toml, outside CI |
| `make recovery` | LO start, both MODE changes and power-up at the CI corners in both ranges, outside CI |
| `make layout` | draws mixer_core, runs its DRC, LVS and row (signoff/mixer_core.toml), then the mixer at tt on the extracted core |
| `make layout-png` | renders doc/mixer_core_layout.png |
| `make datasheet-png` | draws the datasheet's IF spectrum, IF response and the quadrature mixer's IF spectra from the last `signoff run` of signoff/mixer.toml |
| `make model` | compiles model/shm_pair.va with OpenVAF and runs the model bench at typical: block runs, model and transistor mixer |
| `make sweep` | on the model at typical: gain against LO amplitude, compression (with the transistors' points once `make large-signal` has run), two tones of third and second order, spurious responses, recorded in doc/model_sweeps.md with PNG plots |
| `make large-signal` | the whole mixer with 1 to 80 mV of RF at tt and ss_cold in the HI range, outside CI: gain, compression, IF DC and IF extremes, recorded in doc/large_signal.md |

## Sign-off

The project needs `signoff`, its sign-off tool (`signoff help`). It runs the project's benches at the corners of the locked limits, copied unchanged into signoff/mixer.limits.toml and signoff/mixer_core.limits.toml, and holds each figure to its limit. The last line of a run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

There are two configurations. signoff/mixer.toml (kind models) runs the whole mixer with the extracted core, the model and noise benches at every corner and the quadrature mixer's iq bench (HI at every CI corner, LO at tt, ss_cold and ff_hot, 10 mismatch samples at tt), and holds two planted circuit faults (tests/faults/lo_reference_long.patch, caught by the model bench's row model_function_typ, and tests/faults/servo_rx_long.patch, caught by the servo phase margin). signoff/mixer_core.toml (kind analog) holds the drawn core to zero DRC errors, an LVS match, its own row on the extracted block, and its planted layout fault.

The tools used are ngspice, OpenVAF, Magic, netgen and KLayout through signoff, and Python 3 with numpy, scipy, matplotlib and pytest. Every package named in the specification is served, so none was replaced.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block (ptat_ref, lo_driver, shm_core, if_load, dc_servo, rf_stage, iq_bias), the drawn level mixer_core and the top levels menhalflo_mixer and menhalflo_iq with the estimated wire loads outside the cores |
| benches/ | ngspice decks: mixer (three RF tones, so it also gives the IF response), startup, the block benches (rf_stage among them), core_lo, recovery, powerup, large_signal, iq_noise and if_dc_op; servo_loop.sp, benches/model/, benches/noise/ and benches/iq/ hold the decks that the servo_loop, model, noise and iq benches write out |
| model/ | the Verilog-A model shm_pair.va |
| layout/ | the Magic script of mixer_core, its LVS netlist, the finger merge of the extracted netlist and the PNG renderer |
| measure/ | the IF spectrum measurement, the mixer bench's post script, the quadrature window's figures and the iq bench, the model bench and sweeps, the noise bench and noise figure, the IF DC group screen, and the datasheet plots |
| tests/ | pytest tests of the measurement, the noise bench and the finger merge, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits copies, the pending list, and the crossing configuration (outside CI) |
| doc/ | datasheet, design review table, block and model notes, model sweeps, corner and recovery records, design failure notes, PNG plots |
