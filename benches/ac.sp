* ac: closed-loop bandwidth with the choppers held
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.include $ROOT/benches/held.spi

.control
save voutp voutn
op
let vout_cm = (v(voutp) + v(voutn))/2
echo "vout_cm = $&vout_cm"
ac dec 20 10 10meg
let vd = v(voutp) - v(voutn)
let gdb = vdb(vd)
meas ac g_ref find gdb at=100
let g_3db = g_ref - 3
meas ac f3 when gdb=g_3db fall=last
let gain_ac = 10^(g_ref/20)
let bw_khz = f3/1000
echo "gain_ac = $&gain_ac"
echo "bw_khz = $&bw_khz"
.endc
.end
