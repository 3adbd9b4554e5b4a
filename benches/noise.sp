* noise: input-referred .noise estimate at 100 kHz with the choppers held
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.include $ROOT/benches/held.spi

.control
op
let vout_cm = (v(voutp) + v(voutn))/2
echo "vout_cm = $&vout_cm"
noise v(voutp,voutn) vsigp lin 1 100k 100k 1
setplot noise1
let vn_in = inoise_spectrum
let vn_in_nv = vn_in*1e9
echo "vn_in_nv = $&vn_in_nv"
.endc
.end
