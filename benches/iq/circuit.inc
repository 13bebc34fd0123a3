* SUPPLY AND RANGE
Vdd VDD 0 {vdd}
Vmode MODEDRIVE 0 {hi*vdd}
Rmode MODEDRIVE MODE 1k

* RF FROM THE LNA'S 1 KOHM
Vrf RFOPEN 0 SIN(0 $RF_AMPLITUDE 868e6)
Rrf RFOPEN RF 1k

* LO PINS, EACH PAIR 0.4 V PEAK DIFFERENTIAL FROM 100 OHM
Rloip LOIPOPEN LOIP 50
Rloin LOINOPEN LOIN 50
Rloqp LOQPOPEN LOQP 50
Rloqn LOQNOPEN LOQN 50

* QUADRATURE MIXER AND ITS IF LOADS
Xdut VDD 0 RF LOIP LOIN LOQP LOQN MODE IF_I IF_Q menhalflo_iq
Cloadi IF_I 0 0.3p
Cloadq IF_Q 0 0.3p
