* loop: phase margin of the signal loop and of both CMFB loops, choppers held in phase A
.include $ROOT/spice/ota.spice
.param code=16

* The macro and its OTA again, with every loop opened onto ports so that a probe can sit in it.
* The wiring must stay that of magpie_ccia and ota. Each copy has the bench-only DC path of
* the held-phase fixture, around VCMI.
.subckt ota_open VGP VGN OPI ONI CLK CLKB IREF VBPF VBPC VBNC VREF1 VCM C1D C1L C2D C2L VDD VSS
xstage1 VGP VGN O1P O1N CLK CLKB IREF VBPF VBPC VBNC C1L VDD VSS ota_stage1
xcmfb1 O1P O1N VREF1 C1D IREF VDD VSS cmfb1
xstage2 O1P O1N OPI ONI C2L VDD VSS ota_stage2
xcmfb2 OPI ONI VCM C2D IREF VDD VSS cmfb2
.ends ota_open

.subckt ccia_open VINP VINN OPI ONI VOUTP VOUTN CLK CLKB IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 C1D C1L C2D C2L VDD VSS
xbias IREF VBPF VBPC VBNC VREF1 VCM VCMI VDD VSS bias
xch1 VINP VINN CHP CHN CLK CLKB VDD VSS chop_in
xcap CHP CHN FBP FBN VGP VGN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS cap_network
xinb VGP VGN VCMI VDD VSS CLK CLKB input_bias
xota VGP VGN OPI ONI CLK CLKB IREF VBPF VBPC VBNC VREF1 VCM C1D C1L C2D C2L VDD VSS ota_open
xch3 VOUTP VOUTN FBP FBN CLK CLKB VDD VSS chop_fb
cwire_gp VGP VSS 150f
cwire_gn VGN VSS 150f
cwire_chp CHP VSS 100f
cwire_chn CHN VSS 100f
cwire_op VOUTP VSS 100f
cwire_on VOUTN VSS 100f
.ends ccia_open

* choppers held in phase A, supply, trim code
vck ck 0 {vdd}
vckb ckb 0 0
rck ck clk 50
rckb ckb clkb 50
vdd vdd 0 {vdd}
vbias bsup 0 {vdd}
vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 trim0 0 {vdd*(code-2*floor(code/2))}

* copy s: signal loop, probed at the OTA outputs
vexc_s exc_s 0 1.8
rtp_s exc_s vinp_s 1k
rbp_s vinp_s 0 1k
rtn_s exc_s vinn_s 1k
rbn_s vinn_s 0 1k
iref_s bsup iref_s 10u
xs vinp_s vinn_s opi_s oni_s voutp_s voutn_s clk clkb iref_s trim4 trim3 trim2 trim1 trim0 c1d_s c1l_s c2d_s c2l_s vdd 0 ccia_open
cload_p_s voutp_s 0 2p
cload_n_s voutn_s 0 2p
edc_n_s dcn_s 0 vol='v(xs.vcmi) + (v(voutp_s) - v(voutn_s))/2'
edc_p_s dcp_s 0 vol='v(xs.vcmi) + (v(voutn_s) - v(voutp_s))/2'
rdc_n_s dcn_s xs.vgn 1e12 noisy=0
rdc_p_s dcp_s xs.vgp 1e12 noisy=0
vprobe_p opi_s voutp_s dc 0 ac 1
vprobe_n oni_s voutn_s dc 0 ac 1 180
iprobe_p 0 voutp_s dc 0 ac 0
iprobe_n 0 voutn_s dc 0 ac 0
vshort_1s c1d_s c1l_s 0
vshort_2s c2d_s c2l_s 0

* copy a: CMFB1 loop, probed at the sink gates
vexc_a exc_a 0 1.8
rtp_a exc_a vinp_a 1k
rbp_a vinp_a 0 1k
rtn_a exc_a vinn_a 1k
rbn_a vinn_a 0 1k
iref_a bsup iref_a 10u
xa vinp_a vinn_a opi_a oni_a voutp_a voutn_a clk clkb iref_a trim4 trim3 trim2 trim1 trim0 c1d_a c1l_a c2d_a c2l_a vdd 0 ccia_open
cload_p_a voutp_a 0 2p
cload_n_a voutn_a 0 2p
edc_n_a dcn_a 0 vol='v(xa.vcmi) + (v(voutp_a) - v(voutn_a))/2'
edc_p_a dcp_a 0 vol='v(xa.vcmi) + (v(voutn_a) - v(voutp_a))/2'
rdc_n_a dcn_a xa.vgn 1e12 noisy=0
rdc_p_a dcp_a xa.vgp 1e12 noisy=0
vshort_oap opi_a voutp_a 0
vshort_oan oni_a voutn_a 0
vprobe_a c1d_a c1l_a dc 0 ac 1
iprobe_a 0 c1l_a dc 0 ac 0
vshort_2a c2d_a c2l_a 0

* copy b: CMFB2 loop, probed at the load gates
vexc_b exc_b 0 1.8
rtp_b exc_b vinp_b 1k
rbp_b vinp_b 0 1k
rtn_b exc_b vinn_b 1k
rbn_b vinn_b 0 1k
iref_b bsup iref_b 10u
xb vinp_b vinn_b opi_b oni_b voutp_b voutn_b clk clkb iref_b trim4 trim3 trim2 trim1 trim0 c1d_b c1l_b c2d_b c2l_b vdd 0 ccia_open
cload_p_b voutp_b 0 2p
cload_n_b voutn_b 0 2p
edc_n_b dcn_b 0 vol='v(xb.vcmi) + (v(voutp_b) - v(voutn_b))/2'
edc_p_b dcp_b 0 vol='v(xb.vcmi) + (v(voutn_b) - v(voutp_b))/2'
rdc_n_b dcn_b xb.vgn 1e12 noisy=0
rdc_p_b dcp_b xb.vgp 1e12 noisy=0
vshort_obp opi_b voutp_b 0
vshort_obn oni_b voutn_b 0
vshort_1b c1d_b c1l_b 0
vprobe_b c2d_b c2l_b dc 0 ac 1
iprobe_b 0 c2l_b dc 0 ac 0

* operating point with the common mode where chopping holds it
.nodeset v(voutp_s)={vdd/2} v(voutn_s)={vdd/2} v(xs.xota.o1p)=0.62 v(xs.xota.o1n)=0.62
.nodeset v(voutp_a)={vdd/2} v(voutn_a)={vdd/2} v(xa.xota.o1p)=0.62 v(xa.xota.o1n)=0.62
.nodeset v(voutp_b)={vdd/2} v(voutn_b)={vdd/2} v(xb.xota.o1p)=0.62 v(xb.xota.o1n)=0.62

* Double injection: one run with the voltage probes, one with the current probes.
.control
save voutp_s voutn_s opi_s c1d_a c1l_a c2d_b c2l_b vprobe_p#branch vprobe_a#branch vprobe_b#branch
op
let cm_s = (v(voutp_s) + v(voutn_s))/2
echo "vout_cm = $&cm_s"
ac dec 20 1 100meg
alter vprobe_p acmag=0
alter vprobe_n acmag=0
alter vprobe_a acmag=0
alter vprobe_b acmag=0
alter iprobe_p acmag=1
alter iprobe_n acmag=1
alter @iprobe_n[acphase]=180
alter iprobe_a acmag=1
alter iprobe_b acmag=1
ac dec 20 1 100meg

let tv_s = -ac1.v(opi_s)/ac1.v(voutp_s)
let iy_s = -ac2.i(vprobe_p)
let ti_s = iy_s/(1 - iy_s)
let t_s = (tv_s*ti_s - 1)/(tv_s + ti_s + 2)
let tv_a = -ac1.v(c1d_a)/ac1.v(c1l_a)
let iy_a = -ac2.i(vprobe_a)
let ti_a = iy_a/(1 - iy_a)
let t_a = (tv_a*ti_a - 1)/(tv_a + ti_a + 2)
let tv_b = -ac1.v(c2d_b)/ac1.v(c2l_b)
let iy_b = -ac2.i(vprobe_b)
let ti_b = iy_b/(1 - iy_b)
let t_b = (tv_b*ti_b - 1)/(tv_b + ti_b + 2)

wrdata loop.txt t_s t_a t_b
.endc
.end
