* fullscale: chopping, mid-code, +10 mV then -10 mV through the bridge
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.include $ROOT/benches/bridge.spi
.param v1=10m v2=-10m t1=20u t2=320u

.control
save voutp voutn xdut.vgp xdut.vgn vdd
* On the schematic with ota_stage1 extracted (signoff sim), a 500 ns step limit, against 100 ns, reads the gain within 0.003% and swing_margin_mv within
* 0.05 mV on the eight locked seeds at tt, in 80% of the time; the clock edges still set the
* step around each edge.
tran 100n 620u 0 500n
wrdata fullscale.txt v(voutp) v(voutn)
let vd = v(voutp) - v(voutn)
let vc = (v(voutp) + v(voutn))/2
let vg = v(xdut.vgp) - v(xdut.vgn)
meas tran out_pos avg vd from=120u to=320u
meas tran out_neg avg vd from=420u to=620u
meas tran cm_pos avg vc from=120u to=320u
meas tran vg_pos avg vg from=120u to=320u
meas tran vg_neg avg vg from=420u to=620u
let gain = (out_pos - out_neg)/20m

* distance of either output from a rail while +10 mV is applied, ripple included
meas tran top_p max v(voutp) from=120u to=320u
meas tran top_n max v(voutn) from=120u to=320u
meas tran bottom_p min v(voutp) from=120u to=320u
meas tran bottom_n min v(voutn) from=120u to=320u
meas tran supply avg v(vdd) from=120u to=320u
let lowest = min(bottom_p, bottom_n)
let highest = max(top_p, top_n)
let swing_margin_mv = 1000*min(lowest, supply - highest)
let vout_cm = cm_pos
let vg_dc_mv = 1000*max(abs(vg_pos), abs(vg_neg))
echo "gain = $&gain"
echo "vout_cm = $&vout_cm"
echo "vg_dc_mv = $&vg_dc_mv"
echo "swing_margin_mv = $&swing_margin_mv"
.endc
.end
