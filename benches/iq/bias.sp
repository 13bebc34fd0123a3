iq bench bias: both channels with the LO running, VB and IFI held, for each channel's own bias

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/menhalflo_iq.spice
.include circuit.inc

* LO AT 0, 180, 45 AND 225 DEGREES
.include $ROOT/benches/iq/lo_running.inc

* HELD NODES
* Each VB is held against its servo's output resistor, and each IFI at its level with the LO off,
* so that the source on IFI carries that channel's load current less its core's.
Vhbi XDUT.VBI 0 DC 0
Vhbq XDUT.VBQ 0 DC 0
Vhii XDUT.IFII 0 DC $IFII_OP
Vhiq XDUT.IFIQ 0 DC $IFIQ_OP

.save i(vhii) i(vhiq) v(xdut.ldpi) v(xdut.ldni) v(xdut.ldpq) v(xdut.ldnq)

.control
set num_threads=1

* LOAD CURRENTS WITH THE CORES OFF
op
let load_i = i(vhii)
let load_q = i(vhiq)
set load_i = "$&load_i"
set load_q = "$&load_q"

* TWO BIASES 60 MV APART BELOW EACH CHANNEL'S LO-OFF VB
* The mean currents come from 100 ps steps, as in the warm run, over 87 LO periods.
alter vhbi dc = $VBI_LOW
alter vhbq dc = $VBQ_LOW
tran 25p 0.31u 0.1u 100p
meas tran low_i avg i(vhii) from = 0.1u to = 300.9238n
meas tran low_q avg i(vhiq) from = 0.1u to = 300.9238n
let low_i = $load_i - low_i
let low_q = $load_q - low_q
set low_i = "$&low_i"
set low_q = "$&low_q"
alter vhbi dc = $VBI_HIGH
alter vhbq dc = $VBQ_HIGH
tran 25p 0.31u 0.1u 100p
meas tran high_i avg i(vhii) from = 0.1u to = 300.9238n
meas tran high_q avg i(vhiq) from = 0.1u to = 300.9238n
let high_i = $load_i - high_i
let high_q = $load_q - high_q
let near_i = $VBI_LOW + 0.06 * ln($load_i / $low_i) / ln(high_i / $low_i)
let near_q = $VBQ_LOW + 0.06 * ln($load_q / $low_q) / ln(high_q / $low_q)
set near_i = "$&near_i"
set near_q = "$&near_q"

* 5 MV EITHER SIDE OF THE FIRST ESTIMATE
let vbi_minus = $near_i - 0.005
let vbq_minus = $near_q - 0.005
set vbi_minus = "$&vbi_minus"
set vbq_minus = "$&vbq_minus"
alter vhbi dc = $vbi_minus
alter vhbq dc = $vbq_minus
tran 25p 0.31u 0.1u 100p
meas tran minus_i avg i(vhii) from = 0.1u to = 300.9238n
meas tran minus_q avg i(vhiq) from = 0.1u to = 300.9238n
meas tran ldpi_minus avg v(xdut.ldpi) from = 0.1u to = 300.9238n
meas tran ldni_minus avg v(xdut.ldni) from = 0.1u to = 300.9238n
meas tran ldpq_minus avg v(xdut.ldpq) from = 0.1u to = 300.9238n
meas tran ldnq_minus avg v(xdut.ldnq) from = 0.1u to = 300.9238n
let minus_i = $load_i - minus_i
let minus_q = $load_q - minus_q
set minus_i = "$&minus_i"
set minus_q = "$&minus_q"
set ldpi_minus = "$&ldpi_minus"
set ldni_minus = "$&ldni_minus"
set ldpq_minus = "$&ldpq_minus"
set ldnq_minus = "$&ldnq_minus"
let vbi_plus = $near_i + 0.005
let vbq_plus = $near_q + 0.005
set vbi_plus = "$&vbi_plus"
set vbq_plus = "$&vbq_plus"
alter vhbi dc = $vbi_plus
alter vhbq dc = $vbq_plus
tran 25p 0.31u 0.1u 100p
meas tran plus_i avg i(vhii) from = 0.1u to = 300.9238n
meas tran plus_q avg i(vhiq) from = 0.1u to = 300.9238n
meas tran ldpi_plus avg v(xdut.ldpi) from = 0.1u to = 300.9238n
meas tran ldni_plus avg v(xdut.ldni) from = 0.1u to = 300.9238n
meas tran ldpq_plus avg v(xdut.ldpq) from = 0.1u to = 300.9238n
meas tran ldnq_plus avg v(xdut.ldnq) from = 0.1u to = 300.9238n
let plus_i = $load_i - plus_i
let plus_q = $load_q - plus_q

* EACH CHANNEL'S BIAS FOR ITS LOAD CURRENT WITH THE LO RUNNING
let vbi_start = $near_i + 0.01 * ln($load_i / sqrt(plus_i * $minus_i)) / ln(plus_i / $minus_i)
let vbq_start = $near_q + 0.01 * ln($load_q / sqrt(plus_q * $minus_q)) / ln(plus_q / $minus_q)
let ldpi_mean = ($ldpi_minus + ldpi_plus) / 2
let ldni_mean = ($ldni_minus + ldni_plus) / 2
let ldpq_mean = ($ldpq_minus + ldpq_plus) / 2
let ldnq_mean = ($ldnq_minus + ldnq_plus) / 2
echo "load_i = $load_i"
echo "load_q = $load_q"
echo "vbi_near = $near_i"
echo "vbq_near = $near_q"
echo "vbi_start = $&vbi_start"
echo "vbq_start = $&vbq_start"
echo "ldpi_mean = $&ldpi_mean"
echo "ldni_mean = $&ldni_mean"
echo "ldpq_mean = $&ldpq_mean"
echo "ldnq_mean = $&ldnq_mean"
rusage time
.endc
.end
