# menhalflo-mixer

menhalflo-mixer is a sub-harmonic downconversion mixer IP for an 868 MHz low-power receiver in SKY130. The 868 MHz RF mixes with the second harmonic of a 433 MHz LO to a 2 MHz IF, so the synthesizer runs at half the RF. A balanced pair of nfet_01v8 devices in weak inversion takes the LO in antiphase at its gates and the RF in phase. The fundamental products cancel in the summed drain current, while the 2LO - RF product adds, so the pair needs neither an LO doubler nor an IF buffer. The HI range gives at least 12 dB of voltage conversion gain for at most 400 uA with the LO driver, and the LO range halves the core current.

```
            VDD                                              VDD
             |                                                |
   +---------+---------+                        +-------------+-----------+
   | ptat_ref          |--I_LO--+               | if_load                 |
   | beta multiplier,  |--I_LD--|--------------->  PMOS halves A, B <------- MODE
   | start-up, VCAS    |--I_SV--|--+            |  R_LU, R_LD at IFI       |
   +-------------------+        |  |            |  R_F to the IF pin       |---- IF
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

The core current is PTAT, and an exponential pair's mixing transconductance is I_tot/(n V_T) times I2(x)/I0(x), so the gain is set by a ratio of like resistors. The LO driver's tail is PTAT as well, which holds the LO swing over temperature. The DC servo holds the IF node at mid-supply through the core gate bias, with its loop crossover at 57 to 118 kHz over the CI corners and crossings, well below the IF. An RC section at the servo's output keeps the loop's residue out of the IF band, MODE doubles the servo's transconductance in the LO range, where the core gain is halved, and a slew assist that is off near balance pulls VB down after the LO starts. IF settles within 20 mV of mid-supply 3.7 to 11.6 us after the LO starts over the CI corners (recovery bench, extracted core, note "Corners, crossings and recovery"), a characteristic with no limit.

mixer_core (lo_driver, shm_core and if_load) is drawn by layout/mixer_core.tcl on the kit's device generators and simulated from its extraction. ptat_ref and dc_servo are still schematic blocks. model/shm_pair.va is the Verilog-A model of the pair and its load, with parameters from block runs of the drawn core at each corner. The datasheet (doc/datasheet.md) gives the characteristics, modes, recovery times and plots.

The IP has no clocked logic (MODE is a static pin), so there is no RTL, no logic bench and no OpenROAD flow.

## Results

The table gives the worst figure of each row over the CI corners (tt, ss_cold, ff_hot, slown_fastp_hot and ff_hot_high_rc) from `signoff run signoff/mixer.toml --release` and `signoff run signoff/mixer_core.toml --release` on commit aab425a, both SIGNOFF PASS. Every whole-mixer figure comes from the extracted core (capacitance only) with ptat_ref and dc_servo as schematic blocks; signoff's own table labels them "met on the schematic" because those two blocks are not drawn. The whole-mixer figures equal those of the CI run of commit fdf16a2, as no circuit has changed since. The datasheet (doc/datasheet.md) gives minimum, typical and maximum figures with their runs.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Main function, HI gain at typical | at least 12 dB | 19.16 dB | tt | extracted core |
| Conversion gain, HI range | at least 12 dB | 16.09 dB | ff_hot (19.87 at ss_cold, 19.16 at tt) | extracted core |
| Conversion gain, LO range | at least 5 dB | 14.21 dB | ff_hot (16.18 at ss_cold, 15.80 at tt) | extracted core |
| LO at 433 MHz at the IF output, below the per-gate LO | at least 30 dB | 34.51 dB | tt, worst of 20 mismatch samples | extracted core |
| Supply current, HI range | at most 400 uA | 299.6 uA | tt | extracted core |
| Supply current, LO range | at most 340 uA | 259.8 uA | tt | extracted core |
| IF output DC less half the supply, both ranges | within 40 mV | -3.85 mV | ff_hot, LO range | extracted core |
| IF output DC, HI range, mismatch (project row) | within 40 mV | 16.93 mV | tt, worst of 20 samples | extracted core |
| IF gain spread over 1.5 to 2.5 MHz, both ranges (project row) | at most 0.5 dB | 0.478 dB | ff_hot_high_rc, HI range (0.28 to 0.44 elsewhere) | extracted core |
| DC servo phase margin, both ranges | at least 45 deg | 66.1 deg | ff_hot, LO range | extracted core |
| PTAT reference settling, 1 us ramp | at most 10 us | 1.01 us | ss_cold | schematic ptat_ref, extracted core as load |
| PTAT reference settling, 1 ms ramp | at most 1010 us | 846 us | ss_cold | schematic ptat_ref, extracted core as load |
| PTAT reference current | at least 1 uA | 3.70 uA | ss_cold | schematic ptat_ref, extracted core as load |
| Model less transistors, HI gain | within 1 dB | +0.80 dB | ff_hot (+0.09 to +0.28 elsewhere) | model, parameters from the extracted core |
| Model HI gain at typical (project row) | at least 12 dB | 19.35 dB | tt | model |
| LO amplitude at the weaker gate, drawn core (project row, signoff/mixer_core.toml) | at least 100 mV | 124.1 mV | ss_cold | extracted core |
| RF amplitude at 1 dB compression (stretch) | at least 10 mV | 106.7 mV | ss_cold | model |
| LO feedthrough (stretch) | at least 40 dB | 34.51 dB, missed | tt, 4 of 20 samples under 40 dB | extracted core |

The tightest binding row is the IF gain spread at ff_hot_high_rc in the HI range, 0.022 dB inside its limit, and the model's agreement at ff_hot is 0.20 dB inside its limit (the 0.5 dB aim is missed there). The LO feedthrough stretch row (40 dB) is missed by 4 of the 20 mismatch samples. Both planted circuit faults and the layout fault are caught.

Figures outside CI (the crossings, the LO-range mismatch run, recovery and power-up) are in the note "Corners, crossings and recovery", each with its run, the layout and its extraction in the note "mixer_core layout", and the model's records in the note "Model sweeps at tt". signoff/pending holds what is not met or not built, and doc/design_review.rst gives the test or run that covers each finding of the reviews.

## Commands

The test command, which CI runs through `.ci/run`:

```
make test
```

It builds a Python environment in build/venv (numpy, scipy, matplotlib and pytest from PyPI), draws mixer_core with Magic, extracts it through `signoff extract`, runs the measurement tests, and runs `signoff run` on every configuration in signoff/. signoff/pending lists every figure not yet met and every part not yet built, and CI prints it.

| Command | What it runs |
|---|---|
| `make` | prints the targets |
| `make typ MODE=HI` (or `MODE=LO`) | the whole mixer at typical: conversion gain, LO feedthrough at the IF port, IF DC level and supply current |
| `make corners` | the mixer and IF response benches at the CI corners in both ranges |
| `make mc MODE=HI` (or `MODE=LO`) | the mixer bench over 20 fixed-seed mismatch samples at typical |
| `make blocks` | the block benches at typical: startup, ota, lo_driver, shm_core, servo_loop |
| `make crossings` | block benches, servo loop, mixer and IF response at the crossings of signoff/crossings/mixer_crossings.toml, outside CI |
| `make recovery` | LO start, both MODE changes and power-up at the CI corners in both ranges, outside CI |
| `make layout` | draws mixer_core, runs its DRC, LVS and row (signoff/mixer_core.toml), then the mixer at tt on the extracted core |
| `make layout-png` | renders doc/mixer_core_layout.png |
| `make datasheet-png` | draws the datasheet's IF spectrum and IF response from the last `signoff run` of signoff/mixer.toml |
| `make model` | compiles model/shm_pair.va with OpenVAF and runs the model bench at typical: block runs, model and transistor mixer |
| `make sweep` | on the model at typical: gain against LO amplitude, compression, two tones, spurious responses, recorded in doc/model_sweeps.md with PNG plots |

## Sign-off

The project needs `signoff`, its sign-off tool (`signoff help`). It runs the project's benches at the corners of the locked limits, copied unchanged into signoff/mixer.limits.toml and signoff/mixer_core.limits.toml, and holds each figure to its limit. The last line of a run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

There are two configurations. signoff/mixer.toml (kind models) runs the whole mixer with the extracted core, and the model bench at every corner, and holds two planted circuit faults (tests/faults/lo_reference_long.patch, caught by the model bench's row model_function_typ, and tests/faults/servo_cc_short.patch, caught by the servo phase margin). signoff/mixer_core.toml (kind analog) holds the drawn core to zero DRC errors, an LVS match, its own row on the extracted block, and its planted layout fault.

The tools used are ngspice, OpenVAF, Magic, netgen and KLayout through signoff, and Python 3 with numpy, scipy, matplotlib and pytest. Every package named in the specification is served, so none was replaced.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block (ptat_ref, lo_driver, shm_core, if_load, dc_servo), the drawn level mixer_core and the top level menhalflo_mixer with the estimated wire loads outside the core |
| benches/ | ngspice decks: mixer, if_response, servo_loop, startup, the block benches, core_lo, recovery and powerup; benches/model/ holds the decks that the model bench writes out |
| model/ | the Verilog-A model shm_pair.va |
| layout/ | the Magic script of mixer_core, its LVS netlist, the finger merge of the extracted netlist and the PNG renderer |
| measure/ | the IF spectrum measurement, the mixer benches' post script, the model bench and sweeps, and the datasheet plots |
| tests/ | pytest tests of the measurement and the finger merge, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits copies, the pending list, and the crossing configuration (outside CI) |
| doc/ | datasheet, design review table, block and model notes, model sweeps, corner and recovery records, design failure notes, PNG plots |
