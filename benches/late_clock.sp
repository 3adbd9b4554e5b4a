* late_clock: VDD from 0 in 10 us, +10 mV, clocks starting 1 ms later
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.param code=16

* bridge, +10 mV from the start
vexc exc 0 1.8
rtp exc bp 1k
rbp bp 0 1k
rtn exc bn 1k
rbn bn 0 1k
vsigp vinp bp dc 5m
vsign vinn bn dc -5m

vck ck 0 pulse({vdd} 0 1005u 2n 2n {5u-2n} 10u)
vckb ckb 0 pulse(0 {vdd} 1005u 2n 2n {5u-2n} 10u)
rck ck clk 50
rckb ckb clkb 50

* supply and bias ramp together; the clocks hold phase A until 1 ms
vdd vdd 0 pwl(0 0 10u {vdd})
vbias bsup 0 pwl(0 0 10u {vdd})
iref bsup iref pwl(0 0 10u 10u)
vt4 trim4 0 pwl(0 0 10u {vdd})
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

xdut vinp vinn voutp voutn clk clkb iref trim4 trim3 trim2 trim1 trim0 vdd 0 magpie_ccia
cload_p voutp 0 2p
cload_n voutn 0 2p

.control
save voutp voutn xdut.vgp xdut.vgn
* On the schematic with ota_stage1 extracted (signoff sim), a 500 ns step limit, against 100 ns: vg_dc_mv 0.0035 against 0.0007 mV and gain_end 50.125
* against 50.123 at tt, in 42% of the time; the first millisecond has no clock edge to resolve.
tran 100n 2400u 0 500n uic
let vd = v(voutp) - v(voutn)
let vg = v(xdut.vgp) - v(xdut.vgn)
meas tran out_end avg vd from=2200u to=2400u
meas tran vg_end avg vg from=2200u to=2400u
let gain_end = out_end/10m
let vg_dc_mv = abs(vg_end)*1000
echo "gain_end = $&gain_end"
echo "vg_dc_mv = $&vg_dc_mv"
.endc
.end
