iq noise: device noise at both IF pins of the quadrature mixer at the LO-off operating point

.include circuits/menhalflo_iq.spice

* SUPPLY AND RANGE
Vdd VDD 0 {vdd}
Vmode MODE 0 {hi*vdd}

* LO AT REST
Vloip LOIPOPEN 0 DC 0
Vloin LOINOPEN 0 DC 0
Vloqp LOQPOPEN 0 DC 0
Vloqn LOQNOPEN 0 DC 0
Rloip LOIPOPEN LOIP 50
Rloin LOINOPEN LOIN 50
Rloqp LOQPOPEN LOQP 50
Rloqn LOQNOPEN LOQN 50

* QUIET RF FROM THE LNA'S 1 KOHM
Vrf RFOPEN 0 DC 0 AC 1
Rrf RFOPEN RF 1k

Xdut VDD 0 RF LOIP LOIN LOQP LOQN MODE IF_I IF_Q menhalflo_iq
Cloadi IF_I 0 0.3p
Cloadq IF_Q 0 0.3p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
noise v(if_i) vrf lin 3 1.9meg 2.1meg 1
setplot noise1
wrdata noise_i.txt all
noise v(if_q) vrf lin 3 1.9meg 2.1meg 1
setplot noise3
wrdata noise_q.txt all

* RF STAGE AT 868 MHZ
* referred to the open-circuit RF source, at the I stage's output
noise v(xdut.rfi) vrf lin 3 867.9meg 868.1meg 1
setplot noise5
wrdata noise_rf.txt all
rusage time
.endc
.end
