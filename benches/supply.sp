* supply: current into VDD with the clocks running, balanced bridge
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.include $ROOT/benches/bridge.spi

.control
save voutp voutn xdut.vgp xdut.vgn vdd#branch
tran 100n 270u 0 100n
meas tran idd avg i(vdd) from=70u to=270u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
let vg = v(xdut.vgp) - v(xdut.vgn)
meas tran vg_mean avg vg from=70u to=270u
let vg_dc_mv = abs(vg_mean)*1000
echo "vg_dc_mv = $&vg_dc_mv"
.endc
.end
