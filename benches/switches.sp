* switches: chopper and trim switch resistance, input settling and phase order
.param fchop=100k
.param vcm=0.9
.param vcmi={0.55*vdd}

vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* Ron at 0.9 V, 1 mV across every conducting gate
vin_ap ron_ap 0 {vcm}
vin_an ron_an 0 {vcm}
vout_a ron_ao 0 {vcm-1m}
xron_ch1a ron_ap ron_an ron_ao ron_ao high 0 vdd 0 chop_in
vin_bp ron_bp 0 {vcm}
vin_bn ron_bn 0 {vcm}
vout_b ron_bo 0 {vcm-1m}
xron_ch1b ron_bp ron_bn ron_bo ron_bo 0 high vdd 0 chop_in
vfb_ap ron_fap 0 {vcm}
vfb_an ron_fan 0 {vcm}
vfbout_a ron_fao 0 {vcm-1m}
xron_ch3a ron_fap ron_fan ron_fao ron_fao high 0 vdd 0 chop_fb
vfb_bp ron_fbp 0 {vcm}
vfb_bn ron_fbn 0 {vcm}
vfbout_b ron_fbo 0 {vcm-1m}
xron_ch3b ron_fbp ron_fbn ron_fbo ron_fbo 0 high vdd 0 chop_fb

* The MSB plate is driven from the bench through its hierarchical name.
vtrim_in ron_chp 0 {vcm}
vtrim_plate xron_trim.plate_p4 0 {vcm-1m}
vtrim_gp ron_vgp 0 {vcmi}
xron_trim ron_chp 0 0 0 ron_vgp ron_vgp high 0 0 0 0 vdd 0 cap_network

* Settling: choppers held in one phase each, full trim code, virtual grounds held at VCMI.
* A small AC drive at 1 MHz gives each path's first-order delay as Re(Z)/(-w Im(Z)).
.subckt settle_path clk clkb vdd
vbridge_p bp 0 dc {vcm} ac 1
vbridge_n bn 0 {vcm}
rsource_p bp inp 500
rsource_n bn inn 500
xch1 inp inn outp outn clk clkb vdd 0 chop_in
vsense_p outp chp 0
vsense_n outn chn 0
vout_p op 0 dc {vcm} ac 1
vout_n on 0 {vcm}
xch3 op on fbp_out fbn_out clk clkb vdd 0 chop_fb
vsense_fp fbp_out fbp 0
vsense_fn fbn_out fbn 0
vgp vgp 0 {vcmi}
vgn vgn 0 {vcmi}
xcap chp chn fbp fbn vgp vgn vdd vdd vdd vdd vdd vdd 0 cap_network
.ends settle_path
xsettle_a high 0 vdd settle_path
xsettle_b 0 high vdd settle_path

* Phase order: 0.1 V differential through both choppers, clocks running
vclk clk_source 0 pulse(0 {vdd} 0 2n 2n {0.5/fchop-2n} {1/fchop})
vclkb clkb_source 0 pulse({vdd} 0 0 2n 2n {0.5/fchop-2n} {1/fchop})
rclk clk_source clk 50
rclkb clkb_source clkb 50
vstep_p step_p 0 {vcm+0.05}
vstep_n step_n 0 {vcm-0.05}
rstep_p step_p step_pi 500
rstep_n step_n step_ni 500
xorder_ch1 step_pi step_ni ch1_p ch1_n clk clkb vdd 0 chop_in
cin_p ch1_p 0 5.2p
cin_n ch1_n 0 5.2p
xorder_ch3 step_p step_n ch3_p ch3_n clk clkb vdd 0 chop_fb
cfb_p ch3_p 0 100f
cfb_n ch3_n 0 100f

.control
set num_threads=1

* Ron
op
let probe = 1m
let ron_ch1 = vector(4)
let ron_ch1[0] = probe/abs(i(vin_ap))
let ron_ch1[1] = probe/abs(i(vin_an))
let ron_ch1[2] = probe/abs(i(vin_bp))
let ron_ch1[3] = probe/abs(i(vin_bn))
let ron_ch3 = vector(4)
let ron_ch3[0] = probe/abs(i(vfb_ap))
let ron_ch3[1] = probe/abs(i(vfb_an))
let ron_ch3[2] = probe/abs(i(vfb_bp))
let ron_ch3[3] = probe/abs(i(vfb_bn))
let ch1_ron = vecmax(ron_ch1)
let ch3_ron = vecmax(ron_ch3)
let trim_ron = probe/abs(i(vtrim_in))
echo "ch1_ron_ohm = $&ch1_ron"
echo "ch3_ron_ohm = $&ch3_ron"
echo "trim_ron_ohm = $&trim_ron"

* settling, worst phase of input plus feedback path
ac lin 1 1meg 1meg
let omega = 2*pi*frequency
let z_in_a = 1/i(v.xsettle_a.vsense_p)
let z_in_b = 1/i(v.xsettle_b.vsense_n)
let z_fb_a = 1/i(v.xsettle_a.vsense_fn)
let z_fb_b = 1/i(v.xsettle_b.vsense_fp)
let tau_a = real(z_in_a)/(-omega*imag(z_in_a)) + real(z_fb_a)/(-omega*imag(z_fb_a))
let tau_b = real(z_in_b)/(-omega*imag(z_in_b)) + real(z_fb_b)/(-omega*imag(z_fb_b))
let settle = 100*4*100k*max(real(tau_a), real(tau_b))
echo "settle_error_pct = $&settle"

* phase order
save ch1_p ch1_n ch3_p ch3_n
tran 10n 10u
let ch1_out = v(ch1_p)-v(ch1_n)
let ch3_out = v(ch3_p)-v(ch3_n)
meas tran ch1_out_a find ch1_out at=4.9u
meas tran ch1_out_b find ch1_out at=9.9u
meas tran ch3_out_a find ch3_out at=4.9u
meas tran ch3_out_b find ch3_out at=9.9u
let ch1_ok = abs(ch1_out_a-0.1) lt 0.01 and abs(ch1_out_b+0.1) lt 0.01
let ch3_ok = abs(ch3_out_a+0.1) lt 0.01 and abs(ch3_out_b-0.1) lt 0.01
echo "ch1_phase_ok = $&ch1_ok"
echo "ch3_phase_ok = $&ch3_ok"
.endc
.end
