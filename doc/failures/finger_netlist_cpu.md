# CPU time of the extracted core

The first whole-mixer run on the extracted core took 411 s of analysis at tt against 116 to 150 s on the schematic, which would have put the CI run at about three hours of CPU.

**Cause.** signoff extracts one device per finger. The core has about 150 fingers, and ngspice evaluates each BSIM4 instance on its own, where the schematic evaluates a group of m copies once.

**Fix.** layout/merge_fingers.py writes the extracted netlist again with each group of fingers that share their nets, model, w and l as one instance with m and mult set to the finger count, and every extracted capacitor kept. signoff/mixer.toml simulates that netlist (its extracted key), and signoff checks that it matches the schematic. At tt in the HI range the merged netlist gave 18.93 dB against 18.96 dB for the one from signoff, and the same LO feedthrough within 0.1 dB, in 116 s.
