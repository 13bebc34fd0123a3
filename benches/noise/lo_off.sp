noise bench LO off: device noise at the IF pin and the transfers of the three injections

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/menhalflo_mixer.spice

* SUPPLY AND RANGE
Vdd VDD 0 {vdd}
Vmode MODE 0 {$HI*vdd}

* LO AT REST
Vlop LOPOPEN 0 DC 0
Vlon LONOPEN 0 DC 0
Rlop LOPOPEN LOP 50
Rlon LONOPEN LON 50

* QUIET RF FROM THE LNA'S 1 KOHM
* Vrf is the input of the noise analysis and carries no AC in the transfer runs.
Vrf RFOPEN 0 DC 0 AC 1
Rrf RFOPEN RF 1k

* BLOCKS
Xref VDD 0 VTAIL ILD ISV VCAS ptat_ref
Xservo VDD 0 ISV IFI VB MODE dc_servo
Xmix VDD 0 LOP LON RF MODE IF VTAIL ILD VCAS VB IFI LDP LDN G1 G2 mixer_core
Xwires 0 RF IFI IF VB LOP LON wire_loads
Cload IF 0 0.3p

* INJECTIONS
Itail 0 VTAIL DC 0 AC 0
Iifi 0 IFI DC 0 AC 0
Ivb 0 VB DC 0 AC 0

.control
set num_threads=1

* DEVICE NOISE AT 2 MHZ
noise v(if) vrf lin 3 1.9meg 2.1meg 1
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata lo_off_noise.txt all

* TRANSFERS OF THE INJECTIONS
alter @vrf[acmag] = 0
alter @itail[acmag] = 1
ac lin 1 $TAIL_HZ $TAIL_HZ
let tail_re = real(v(if))
let tail_im = imag(v(if))
echo "tail_ac_re = $&tail_re"
echo "tail_ac_im = $&tail_im"

alter @itail[acmag] = 0
alter @iifi[acmag] = 1
ac lin 1 $LOAD_HZ $LOAD_HZ
let load_re = real(v(if))
let load_im = imag(v(if))
echo "load_ac_re = $&load_re"
echo "load_ac_im = $&load_im"

alter @iifi[acmag] = 0
alter @ivb[acmag] = 1
ac lin 1 $VB_HZ $VB_HZ
let vb_re = real(v(if))
let vb_im = imag(v(if))
echo "vb_ac_re = $&vb_re"
echo "vb_ac_im = $&vb_im"
rusage time
.endc
.end
