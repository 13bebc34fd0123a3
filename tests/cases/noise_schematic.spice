.include noise_blocks.spice
.subckt core VDD VSS TAIL IN OUT
Xamp VDD VSS TAIL IN OUT amp
Xbias VDD VSS TAIL bias
.ends core
