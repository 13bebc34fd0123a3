Vloip LOIPOPEN 0 SIN(0 0.2 433e6 0 0 0)
Vloin LOINOPEN 0 SIN(0 0.2 433e6 0 0 180)
Vloqp LOQPOPEN 0 SIN(0 0.2 433e6 0 0 45)
Vloqn LOQNOPEN 0 SIN(0 0.2 433e6 0 0 225)
