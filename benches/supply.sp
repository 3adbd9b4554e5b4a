* supply: current into VDD with the clocks running, balanced bridge
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.include $ROOT/benches/bridge.spi

.control
save voutp voutn vdd#branch
tran 100n 270u 0 100n
meas tran idd avg i(vdd) from=70u to=270u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
