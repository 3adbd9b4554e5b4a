* slow_ramp: input_bias with a slow supply ramp (10 ms unless ramp is set), state of the virtual grounds 2 ms after it
.param ramp=10m
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rcm_top vdd vcmi 400k
rcm_bot vcmi 0 600k
ccm vcmi 0 2p

* 100 kHz clocks from the start, their swing following the supply
vphase phase 0 pulse(1 0 5u 50n 50n {5u-50n} 10u)
bck clk 0 v=v(vdd)*v(phase)
bckb clkb 0 v=v(vdd)*(1-v(phase))

* virtual grounds start at 0 V and 20 mV, loaded as in the macro
xdut vgp vgn vcmi vdd 0 clk clkb input_bias
cgp vgp 0 8p
cgn vgn 0 8p
.ic v(vgp)=0 v(vgn)=20m

* The released virtual grounds float on teraohms, so the default reltol leaves mV of error. On the
* schematic of input_bias (signoff sim), 1e-4 against 1e-5 reads vg_diff_mv within 0.036 mV on the
* eight locked seeds at all six corners, in 36% less time. At either reltol vg_cm_err_mv is within
* 0.3 mV on most seeds and some mV on a few, and which seeds those are moves with reltol: worst 5.03 mV
* at 1e-4 and 10.45 mV at 1e-5, against a row of 20 mV that the comparator's far trip bounds.
.option reltol=1e-4 gmin=1e-15

.control
save vgp vgn vcmi xdut.pup_l xdut.far xdut.flag xdut.vt xdut.vs vdd

* end of the ramp, read from the source
let ramp_end = @vdd[pwl][2]
let sample_time = ramp_end + 2m
let stop = sample_time + 20u
tran 2u $&stop
meas tran vgp_end find v(vgp) at=$&sample_time
meas tran vgn_end find v(vgn) at=$&sample_time
meas tran vcmi_end find v(vcmi) at=$&sample_time
let vg_cm_err_mv = abs((vgp_end + vgn_end)/2 - vcmi_end)*1000
let vg_diff_mv = abs(vgp_end - vgn_end)*1000
echo "vg_cm_err_mv = $&vg_cm_err_mv"
echo "vg_diff_mv = $&vg_diff_mv"
.endc
.end
