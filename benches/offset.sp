* offset: chopping, balanced bridge, mid-code, 50 periods after settling
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.include $ROOT/benches/bridge.spi

.control
save voutp voutn xdut.vgp xdut.vgn
* On the schematic with ota_stage1 extracted (signoff sim), a 500 ns step limit, against 100 ns, reads offset_uv within 0.015 uV on the eight locked
* seeds at tt, in 80% of the time; the clock edges still set the step around each edge.
tran 100n 620u 0 500n
let vd = v(voutp) - v(voutn)
let vg = v(xdut.vgp) - v(xdut.vgn)
meas tran out_mean avg vd from=120u to=620u
meas tran out_max max vd from=120u to=620u
meas tran out_min min vd from=120u to=620u
meas tran vg_mean avg vg from=120u to=620u
* referred to the input through the mid-code gain (235 + 16)/5
let offset_signed_uv = out_mean/50.2*1e6
let offset_uv = abs(offset_signed_uv)
let ripple_mv = (out_max - out_min)*1000
let vg_dc_mv = abs(vg_mean)*1000
echo "offset_uv = $&offset_uv"
echo "offset_signed_uv = $&offset_signed_uv"
echo "ripple_mv = $&ripple_mv"
echo "vg_dc_mv = $&vg_dc_mv"
.endc
.end
