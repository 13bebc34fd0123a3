.subckt menhalflo_iq VDD VSS RF LOIP LOIN LOQP LOQN MODE IF_I IF_Q

* BIAS
* One reference for both channels. Both LO tails sit on its one filtered VTAIL, both RF stages on
* one replica bias, and both cores' ILD pins are tied, so that the two channels' load halves take
* their gate from one node and the references' own mismatch cancels in the ratio of the channels.
Xref VDD VSS VTAIL ILD ISVI VCAS ptat_ref
Xbias VDD VSS VTAIL ILD ISVQ VG VC iq_bias

* RF STAGES
Xrfi VDD VSS RF VG VC RFI rf_stage
Xrfq VDD VSS RF VG VC RFQ rf_stage

* I CHANNEL, LO AT 0 AND 180 DEGREES
Xservoi VDD VSS ISVI IFII VBI MODE dc_servo
Xmixi VDD VSS LOIP LOIN RFI MODE IF_I VTAIL ILD VCAS VBI IFII LDPI LDNI G1I G2I mixer_core

* Q CHANNEL, LO AT 45 AND 225 DEGREES
Xservoq VDD VSS ISVQ IFIQ VBQ MODE dc_servo
Xmixq VDD VSS LOQP LOQN RFQ MODE IF_Q VTAIL ILD VCAS VBQ IFIQ LDPQ LDNQ G1Q G2Q mixer_core

Xwires VSS RF RFI RFQ IFII IFIQ IF_I IF_Q VBI VBQ LOIP LOIN LOQP LOQN VTAIL ILD VCAS VG VC iq_wire_loads
.ends menhalflo_iq

* WIRE LOADS
* Estimates for the wires outside the drawn cores: the RF pin to both stages with the bottom plates
* of both C_IN (0.04 fF/um2), each stage to its core, IFI to each servo, the IF pins, VB to each
* core, the four LO pins, and the shared bias nets, which run between the channels.
.subckt iq_wire_loads VSS RF RFI RFQ IFII IFIQ IF_I IF_Q VBI VBQ LOIP LOIN LOQP LOQN VTAIL ILD VCAS VG VC
CRF RF VSS 42f
CRFI RFI VSS 10f
CRFQ RFQ VSS 10f
CIFII IFII VSS 10f
CIFIQ IFIQ VSS 10f
CIFI IF_I VSS 10f
CIFQ IF_Q VSS 10f
CVBI VBI VSS 5f
CVBQ VBQ VSS 5f
CLOIP LOIP VSS 5f
CLOIN LOIN VSS 5f
CLOQP LOQP VSS 5f
CLOQN LOQN VSS 5f
CVTAIL VTAIL VSS 20f
CILD ILD VSS 20f
CVCAS VCAS VSS 20f
CVG VG VSS 20f
CVC VC VSS 20f
.ends iq_wire_loads
