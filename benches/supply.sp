* supply: current into VDD with the clocks running, balanced bridge
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.include $ROOT/benches/bridge.spi

.control
save voutp voutn xdut.vgp xdut.vgn vdd#branch
* On the schematic with ota_stage1 extracted (signoff sim), a 500 ns step limit, against 100 ns, reads idd_ua within 0.005%
* on thirty seeds at tt, in two thirds of the time; the clock edges still set the step around each edge.
tran 100n 270u 0 500n
meas tran idd avg i(vdd) from=70u to=270u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
let vg = v(xdut.vgp) - v(xdut.vgn)
meas tran vg_mean avg vg from=70u to=270u
let vg_dc_mv = abs(vg_mean)*1000
echo "vg_dc_mv = $&vg_dc_mv"
.endc
.end
