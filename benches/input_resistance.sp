* input_resistance: chopping, mid-code, 0 mV then +10 mV, mean input current against the pin voltage
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.include $ROOT/benches/bridge.spi
.param v1=0 v2=10m t1=20u t2=320u

.control
save vinp vinn vsigp#branch vsign#branch
tran 100n 620u 0 100n

* current into each pin; a source's branch current flows into its first node
let iin_p = -i(vsigp)
let iin_n = -i(vsign)
let idiff = (iin_p - iin_n)/2
let vpin = v(vinp) - v(vinn)
meas tran idiff_zero avg idiff from=120u to=320u
meas tran idiff_pos avg idiff from=420u to=620u
meas tran vpin_zero avg vpin from=120u to=320u
meas tran vpin_pos avg vpin from=420u to=620u

let rin_diff_kohm = (vpin_pos - vpin_zero)/(idiff_pos - idiff_zero)/1000
let iin_diff_na = (idiff_pos - idiff_zero)*1e9
let vpin_step_mv = (vpin_pos - vpin_zero)*1000
echo "rin_diff_kohm = $&rin_diff_kohm"
echo "iin_diff_na = $&iin_diff_na"
echo "vpin_step_mv = $&vpin_step_mv"
.endc
.end
