menhalflo-mixer IF DC at the LO-off operating point with the servo closed

.include circuits/menhalflo_mixer.spice
.include benches/mixer_dut.inc

* SUPPLY AND RANGE
Vdd VDD 0 {vdd}
Vmode MODEDRIVE 0 {hi*vdd}
Rmode MODEDRIVE MODE 1k

* QUIET RF
* The LO sources of the mixer bench are sines about zero, so the operating point sees them at 0 V.
Rrf RF 0 1k

.control
op
let if_dc_mv = 1e3 * (v(if) - v(vdd) / 2)
let vref_mv = 1e3 * (v(xdut.xservo.vref) - v(vdd) / 2)
let ota_offset_mv = 1e3 * (v(xdut.ifi) - v(xdut.xservo.vref))
let vb_v = v(xdut.vb)
let vbo_v = v(xdut.xservo.vbo)
let assist_en_v = v(xdut.xservo.en)
echo "if_dc_mv = $&if_dc_mv"
echo "vref_mv = $&vref_mv"
echo "ota_offset_mv = $&ota_offset_mv"
echo "vb_v = $&vb_v"
echo "vbo_v = $&vbo_v"
echo "assist_en_v = $&assist_en_v"
.endc
.end
