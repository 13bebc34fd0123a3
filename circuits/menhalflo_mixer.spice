.subckt menhalflo_mixer VDD VSS RF LOP LON MODE IF
Xref VDD VSS ILO ILD ISV VCAS ptat_ref
Xservo VDD VSS ISV IFI VB dc_servo
Xmixer VDD VSS LOP LON RF MODE IF ILO ILD VCAS VB IFI LDP LDN G1 G2 mixer_core
Xwires VSS G1 G2 LDP LDN RF IFI IF VB LOP LON wire_loads
.ends menhalflo_mixer

* WIRE LOADS
* Estimates until mixer_core is extracted. The gate nets carry the 20 fF of the gate budget, and
* the coupling capacitors' bottom plates (metal3 over field, about 0.04 fF/um2) sit on LDP, LDN and RF.
.subckt wire_loads VSS G1 G2 LDP LDN RF IFI IF VB LOP LON
CG1 G1 VSS 20f
CG2 G2 VSS 20f
CLDP LDP VSS 23f
CLDN LDN VSS 23f
CRF RF VSS 14f
CIFI IFI VSS 10f
CIF IF VSS 10f
CVB VB VSS 5f
CLOP LOP VSS 10f
CLON LON VSS 10f
.ends wire_loads
