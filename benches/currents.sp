* currents: the current of every bias leg at the held-phase operating point, read by device name
* on the schematic (signoff sim records/diagnostics.toml currents --schematic)
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.include $ROOT/benches/held.spi

.control
op
let tail_ua = 1e6*abs(@m.xdut.xota.xstage1.xm3.msky130_fd_pr__nfet_01v8[id])
echo "tail_ua = $&tail_ua"
let pair_p_ua = 1e6*abs(@m.xdut.xota.xstage1.xm1.msky130_fd_pr__nfet_01v8[id])
echo "pair_p_ua = $&pair_p_ua"
let fold_p_ua = 1e6*abs(@m.xdut.xota.xstage1.xm4.msky130_fd_pr__pfet_01v8[id])
echo "fold_p_ua = $&fold_p_ua"
let fold_n_ua = 1e6*abs(@m.xdut.xota.xstage1.xm5.msky130_fd_pr__pfet_01v8[id])
echo "fold_n_ua = $&fold_n_ua"
let sink_p_ua = 1e6*abs(@m.xdut.xota.xstage1.xm16.msky130_fd_pr__nfet_01v8[id])
echo "sink_p_ua = $&sink_p_ua"
let sink_n_ua = 1e6*abs(@m.xdut.xota.xstage1.xm17.msky130_fd_pr__nfet_01v8[id])
echo "sink_n_ua = $&sink_n_ua"
let cmfb1_tail_1_ua = 1e6*abs(@m.xdut.xota.xcmfb1.xm5.msky130_fd_pr__nfet_01v8[id])
echo "cmfb1_tail_1_ua = $&cmfb1_tail_1_ua"
let cmfb1_tail_2_ua = 1e6*abs(@m.xdut.xota.xcmfb1.xm6.msky130_fd_pr__nfet_01v8[id])
echo "cmfb1_tail_2_ua = $&cmfb1_tail_2_ua"
let cmfb1_tail_ref_ua = 1e6*abs(@m.xdut.xota.xcmfb1.xm15.msky130_fd_pr__pfet_01v8[id])
echo "cmfb1_tail_ref_ua = $&cmfb1_tail_ref_ua"
let cmfb1_steer_ua = 1e6*abs(@m.xdut.xota.xcmfb1.xm9.msky130_fd_pr__pfet_01v8_lvt[id])
echo "cmfb1_steer_ua = $&cmfb1_steer_ua"
let cmfb1_static_ua = 1e6*abs(@m.xdut.xota.xcmfb1.xm10.msky130_fd_pr__nfet_01v8[id])
echo "cmfb1_static_ua = $&cmfb1_static_ua"
let vfold_diode_ua = 1e6*abs(@m.xdut.xota.xcmfb1.xm11.msky130_fd_pr__pfet_01v8[id])
echo "vfold_diode_ua = $&vfold_diode_ua"
let vbns_feed_ua = 1e6*abs(@m.xdut.xota.xcmfb1.xm12.msky130_fd_pr__pfet_01v8[id])
echo "vbns_feed_ua = $&vbns_feed_ua"
let stage2_p_ua = 1e6*abs(@m.xdut.xota.xstage2.xm1.msky130_fd_pr__nfet_01v8[id])
echo "stage2_p_ua = $&stage2_p_ua"
let stage2_n_ua = 1e6*abs(@m.xdut.xota.xstage2.xm2.msky130_fd_pr__nfet_01v8[id])
echo "stage2_n_ua = $&stage2_n_ua"
let cmfb2_tail_ua = 1e6*abs(@m.xdut.xota.xcmfb2.xm3.msky130_fd_pr__nfet_01v8[id])
echo "cmfb2_tail_ua = $&cmfb2_tail_ua"
let vbpf_ref_ua = 1e6*abs(@m.xdut.xbias.xmb1.msky130_fd_pr__nfet_01v8[id])
echo "vbpf_ref_ua = $&vbpf_ref_ua"
let vbpc_ref_ua = 1e6*abs(@m.xdut.xbias.xmb3.msky130_fd_pr__nfet_01v8[id])
echo "vbpc_ref_ua = $&vbpc_ref_ua"
let vref1_replica_ua = 1e6*abs(@m.xdut.xbias.xmb5.msky130_fd_pr__pfet_01v8[id])
echo "vref1_replica_ua = $&vref1_replica_ua"
let vbnc_replica_ua = 1e6*abs(@m.xdut.xbias.xmb8.msky130_fd_pr__pfet_01v8[id])
echo "vbnc_replica_ua = $&vbnc_replica_ua"
let vcmi_follower_ua = 1e6*abs(@m.xdut.xbias.xmb11.msky130_fd_pr__nfet_01v8[id])
echo "vcmi_follower_ua = $&vcmi_follower_ua"
let idd_ua = -1e6*i(vdd)
echo "idd_ua = $&idd_ua"
.endc
.end
