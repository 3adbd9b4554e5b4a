* noise: input-referred .noise estimate with the choppers held, 0.1 Hz to 100 kHz
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.include $ROOT/benches/held.spi

.control
op
let vout_cm = (v(voutp) + v(voutn))/2
echo "vout_cm = $&vout_cm"
noise v(voutp,voutn) vsigp dec 10 0.1 100k 1
setplot noise1

* the whole sweep, for benches/noise_lf.py
set filetype=ascii
write noise.raw

* the floor at 100 kHz, the last point
let last = length(frequency) - 1
let vn_in_nv = inoise_spectrum[last]*1e9
echo "vn_in_nv = $&vn_in_nv"
.endc
.end
