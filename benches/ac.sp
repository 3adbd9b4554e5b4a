* ac: closed-loop bandwidth with the choppers held
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.include $ROOT/benches/held.spi

.control
save voutp voutn vdd xdut.xota.xstage1.fp xdut.xota.xstage1.cp xdut.xota.o1p xdut.xota.o1n xdut.xota.xstage1.tail xdut.xota.xstage1.dp xdut.vref1
op
let vout_cm = (v(voutp) + v(voutn))/2
echo "vout_cm = $&vout_cm"

* stack headroom at the operating point, in mV
let fold_vsd_mv = 1000*(v(vdd) - v(xdut.xota.xstage1.fp))
let casc_vsd_mv = 1000*(v(xdut.xota.xstage1.cp) - v(xdut.xota.o1p))
let sink_vds_mv = 1000*v(xdut.xota.o1p)
let tail_vds_mv = 1000*v(xdut.xota.xstage1.tail)
let pair_vds_mv = 1000*(v(xdut.xota.xstage1.dp) - v(xdut.xota.xstage1.tail))
let pair_casc_vds_mv = 1000*(v(xdut.xota.xstage1.fp) - v(xdut.xota.xstage1.dp))
let o1_cm_err_mv = 1000*((v(xdut.xota.o1p) + v(xdut.xota.o1n))/2 - v(xdut.vref1))
echo "fold_vsd_mv = $&fold_vsd_mv"
echo "casc_vsd_mv = $&casc_vsd_mv"
echo "sink_vds_mv = $&sink_vds_mv"
echo "tail_vds_mv = $&tail_vds_mv"
echo "pair_vds_mv = $&pair_vds_mv"
echo "pair_casc_vds_mv = $&pair_casc_vds_mv"
echo "o1_cm_err_mv = $&o1_cm_err_mv"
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
