.subckt mixer_core VDD VSS LOP LON RF MODE IF VTAIL ILD VCAS VB IFI LDP LDN G1 G2
Xdriver VDD VSS VTAIL LOP LON LDP LDN lo_driver
Xcore VSS LDP LDN RF VB VCAS IFI G1 G2 shm_core
Xload VDD VSS ILD MODE IFI IF if_load
.ends mixer_core
