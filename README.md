# menhalflo-mixer

menhalflo-mixer is a sub-harmonic downconversion mixer IP for an 868 MHz low-power receiver in SKY130. The 868 MHz RF mixes with the second harmonic of a 433 MHz LO to a 2 MHz IF, so the synthesizer runs at half the RF. A balanced pair of nfet_01v8 devices in weak inversion takes the LO in antiphase at its gates and the RF in phase. The fundamental products cancel in the summed drain current, while the 2LO - RF product adds, so the pair needs neither an LO doubler nor an IF buffer. The HI range targets at least 12 dB of voltage conversion gain for at most 400 uA with the LO driver, and the LO range halves the core current for about 6 dB less gain.

```
            VDD                                              VDD
             |                                                |
   +---------+---------+                        +-------------+-----------+
   | ptat_ref          |--I_LO--+               | if_load                 |
   | beta multiplier,  |--I_LD--|--------------->  PMOS halves A, B <------- MODE
   | start-up, VCAS    |--I_SV--|--+            |  R_LU, R_LD, C_S at IFI  |
   +-------------------+        |  |            |  R_F, C_F to the IF pin  |---- IF
                                |  |            +------------+------------+
 LOP --+  +---------------+     |  |                         | IFI
       +->| lo_driver     | LDP -C_LO-> G1 --+        cascode M3 (VCAS)
 LON --+  | pair, R_D,    | LDN -C_LO-> G2 --|--+            |
          | PTAT tail     |  RF -C_RF-> G1,G2|  |     M1, M2 (shm_core)
          +---------------+                  |  |
                             VB -R_B-> G1, G2+--+
                              ^
                     +--------+---------+
                     | dc_servo         |<------------- IFI
                     | OTA, VREF, C_C   |
                     +------------------+
```

The core current is PTAT, and an exponential pair's mixing transconductance is I_tot/(n V_T) times I2(x)/I0(x), so the gain is set by a ratio of like resistors. The LO driver's tail is PTAT as well, which holds x = V_LO/(n V_T) over temperature. The DC servo holds the IF node at mid-supply through the core gate bias, with its loop crossover well below the IF.

## Results

Every figure below is from the schematic (all five blocks as transistors, estimated wire loads, no extraction). They come from `signoff run signoff/mixer.toml`, run by `.ci/run` on a fresh clone at commit 90961a4. The core is not drawn yet, so the gain rows, which the specification sets on extracted transistors, are schematic figures until the analog configuration of mixer_core runs them.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Main function, HI gain at typical | at least 12 dB | 19.1 dB | tt |
| Conversion gain, HI range | at least 12 dB | 15.3 dB | ff_hot (19.1 at tt, 19.9 at ss_cold) |
| Conversion gain, LO range | at least 5 dB | 13.8 dB | ff_hot (15.7 at tt, 16.1 at ss_cold) |
| LO at 433 MHz at the IF output, below the per-gate LO | at least 30 dB | 56.0 dB | tt, worst of 20 mismatch samples |
| Supply current, HI range | at most 400 uA | 258 uA | tt |
| Supply current, LO range | at most 340 uA | 228 uA | tt |
| IF output DC less half the supply, both ranges | within 40 mV | -3.5 mV | ff_hot, LO range |
| IF output DC, HI range, mismatch | within 40 mV | 7.5 mV | tt, worst of 20 samples |
| DC servo phase margin, both ranges | at least 45 deg | 62.3 deg | ss_cold, HI range |
| PTAT reference settling, 1 us ramp | at most 10 us | 1.0 us | ss_cold |
| PTAT reference settling, 1 ms ramp | at most 1010 us | 845 us | ss_cold |
| PTAT reference current | at least 1 uA | 3.7 uA | ss_cold |
| Model against transistors, HI gain | within 1 dB | not built | |
| RF amplitude at 1 dB compression (stretch, model) | at least 10 mV | not built | |
| LO feedthrough (stretch) | at least 40 dB | 56.0 dB | tt, worst of 20 samples |

signoff/pending holds what is not met or not built, and the Design review note in doc/ says which test or run covers each finding of the review.

## Commands

The test command, which CI runs through `.ci/run`:

```
make test
```

It builds a Python environment in build/venv (numpy, scipy and pytest from PyPI), runs the measurement tests, and runs `signoff run` on every configuration in signoff/. signoff/pending lists every figure not yet met and every part not yet built, and CI prints it.

| Command | What it runs |
|---|---|
| `make typ MODE=HI` (or `MODE=LO`) | the whole mixer at typical: conversion gain, LO feedthrough at the IF port, IF DC level and supply current |
| `make corners` | the same bench at tt, ss_cold and ff_hot in both ranges |
| `make mc` | the same bench over 20 fixed-seed mismatch samples at typical, HI range |
| `make blocks` | the block benches at typical: startup, ota, lo_driver, shm_core, servo_loop |
| `make recovery` | power-up with the LO running and both MODE changes, at ss_cold and ff_hot (about 15 minutes of CPU per run) |
| `make layout`, `make model`, `make sweep` | not built yet |

## Sign-off

The project needs `signoff`, its sign-off tool (`signoff help`). It runs the project's benches at the corners of signoff/mixer.limits.toml, which is copied unchanged from the locked specification rows, and holds each figure to its limit. The last line of a run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

The tools used are ngspice, signoff and Python 3 with numpy, scipy and pytest. Every package named in the specification is served, so none was replaced.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block (ptat_ref, lo_driver, shm_core, if_load, dc_servo), the drawn level mixer_core and the top level menhalflo_mixer with its estimated wire loads |
| benches/ | ngspice decks: mixer, servo_loop, startup, the block benches and recovery |
| measure/ | the IF spectrum measurement and the mixer bench's post script |
| tests/ | pytest tests of the measurement, with their inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits copy and the pending list |
| doc/ | design review table, block notes and design failure notes |
