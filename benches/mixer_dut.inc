* LO, 0.4 V PEAK DIFFERENTIAL FROM 100 OHM
Vlop LOPOPEN 0 SIN(0 0.2 433e6)
Vlon LONOPEN 0 SIN(0 -0.2 433e6)
Rlop LOPOPEN LOP 50
Rlon LONOPEN LON 50

* MIXER AND ITS IF LOAD
Xdut VDD 0 RF LOP LON MODE IF menhalflo_mixer
Cload IF 0 0.3p
