# Cascode length at ff_hot

With the reworked IF node (R_LU and R_LD of about 110 kohm, no shunt capacitor) the HI gain was 17.4 dB at tt but 13.6 dB at ff_hot, and 17.1 dB at the two skewed hot crossings (mixer bench, schematic, signoff sim). The shm_core bench gave R_IF with the LO running of 31 kohm at ff_hot against 38 to 39 kohm at the skewed hot crossings.

**Cause.** At ff_hot the L = 0.15 um cascode had an output conductance of 115 uS at 80 uA and the pair 76 uS per device (operating point, plain ngspice, LO off), so the cascoded core gave only about 77 kohm at IFI against about 170 kohm at the skewed hot crossings. Drain-induced barrier lowering of the short devices is largest with fast NMOS at 85 C.

**Fix.** The cascode is L = 0.35 um at the same 10 um (two 5 um fingers). Its output conductance at ff_hot falls to 16 uS and the cascode source moves from 0.43 to 0.37 V. The shm_core bench at ff_hot gives R_IF with the LO running of 43.5 kohm, and the mixer bench 15.8 dB of HI gain at ff_hot and 15.1 dB at ff_hot_1v7.
