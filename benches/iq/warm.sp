iq bench: the quadrature mixer from a warm start, one window of both IF pins

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/menhalflo_iq.spice
.include circuit.inc

* LO AT 0, 180, 45 AND 225 DEGREES
.include $ROOT/benches/iq/lo_running.inc

* SERVO START
* Each channel's VB starts at the bias that the held run found for its load current with the LO
* running, IFI at its level with the LO off, and the driver outputs at their mean with the LO
* running, so that C_LO starts charged. Each servo then trims its last millivolts.
.ic v(xdut.vbi)=$VBI_START v(xdut.xservoi.vbo)=$VBI_START v(xdut.ifii)=$IFII_START v(if_i)=$IFII_START
.ic v(xdut.vbq)=$VBQ_START v(xdut.xservoq.vbo)=$VBQ_START v(xdut.ifiq)=$IFIQ_START v(if_q)=$IFIQ_START
.ic v(xdut.ldpi)=$LDPI_START v(xdut.ldni)=$LDNI_START v(xdut.ldpq)=$LDPQ_START v(xdut.ldnq)=$LDNQ_START

.save v(if_i) v(if_q) v(xdut.g1i) v(xdut.g2i) v(xdut.g1q) v(xdut.g2q) i(vdd)

.control
set num_threads=1
tran 25p $STOP $SETTLE 100p
rusage time

linearize v(if_i) v(if_q) v(xdut.g1i) v(xdut.g2i) v(xdut.g1q) v(xdut.g2q) i(vdd)
let if_i = v(if_i)
let if_q = v(if_q)
let gate1_i = v(xdut.g1i)
let gate2_i = v(xdut.g2i)
let gate1_q = v(xdut.g1q)
let gate2_q = v(xdut.g2q)
let supply = i(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata window.txt if_i if_q gate1_i gate2_i gate1_q gate2_q supply
.endc
.end
