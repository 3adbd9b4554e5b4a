* noise_share: the noise bench with the input pair's share, on the schematic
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

* share of the input pair, and of its 1/f noise, referred the same way
let gain = onoise_spectrum/inoise_spectrum
let pair = sqrt(onoise.m.xdut.xota.xstage1.xm1.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xota.xstage1.xm2.msky130_fd_pr__nfet_01v8^2)/gain
let pair_1f = sqrt(onoise.m.xdut.xota.xstage1.xm1.msky130_fd_pr__nfet_01v8.1overf^2 + onoise.m.xdut.xota.xstage1.xm2.msky130_fd_pr__nfet_01v8.1overf^2)/gain
let pair_nv = pair*1e9
let pair_1f_nv = pair_1f*1e9
echo "pair_nv = $&pair_nv"
echo "pair_1f_nv = $&pair_1f_nv"
.endc
.end
