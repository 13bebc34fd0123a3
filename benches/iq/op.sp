iq bench operating point: both channels with the LO off and each servo closed

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/menhalflo_iq.spice
.include circuit.inc

* LO OFF
Vloip LOIPOPEN 0 0
Vloin LOINOPEN 0 0
Vloqp LOQPOPEN 0 0
Vloqn LOQNOPEN 0 0

.control
set num_threads=1
op
print v(xdut.vbi) v(xdut.vbq) v(xdut.ifii) v(xdut.ifiq)
let vbi_op = v(xdut.vbi)
let vbq_op = v(xdut.vbq)
let ifii_op = v(xdut.ifii)
let ifiq_op = v(xdut.ifiq)
echo "vbi_op = $&vbi_op"
echo "vbq_op = $&vbq_op"
echo "ifii_op = $&ifii_op"
echo "ifiq_op = $&ifiq_op"
.endc
.end
