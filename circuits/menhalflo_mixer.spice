.subckt menhalflo_mixer VDD VSS RF LOP LON MODE IF
Xref VDD VSS VTAIL ILD ISV VCAS ptat_ref
Xservo VDD VSS ISV IFI VB MODE dc_servo
Xmixer VDD VSS LOP LON RF MODE IF VTAIL ILD VCAS VB IFI LDP LDN G1 G2 mixer_core
Xwires VSS RF IFI IF VB LOP LON wire_loads
.ends menhalflo_mixer

* WIRE LOADS
* Estimates for the wires outside the drawn core: IFI to the servo input, the IF pin, VB to the
* core, and the three input pins. The nets inside the core come from its extraction.
.subckt wire_loads VSS RF IFI IF VB LOP LON
CIFI IFI VSS 10f
CIF IF VSS 10f
CVB VB VSS 5f
CRF RF VSS 5f
CLOP LOP VSS 5f
CLON LON VSS 5f
.ends wire_loads
