* noise_spectrum: input-referred .noise estimate from 10 Hz to 1 MHz with the choppers held
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.include $ROOT/benches/held.spi

.control
op
noise v(voutp,voutn) vsigp dec 20 10 1meg
setplot noise1
let vn_in_nv = inoise_spectrum*1e9
wrdata noise_spectrum.txt vn_in_nv

* 1 kHz and 100 kHz are points 40 and 80 of the sweep
let f_1k = frequency[40]
let f_100k = frequency[80]
let vn_1k_nv = vn_in_nv[40]
let vn_100k_nv = vn_in_nv[80]
echo "f_1k = $&f_1k"
echo "f_100k = $&f_100k"
echo "vn_1k_nv = $&vn_1k_nv"
echo "vn_100k_nv = $&vn_100k_nv"
.endc
.end
