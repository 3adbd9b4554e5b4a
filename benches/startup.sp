* startup: VDD from 0 in 10 us with the clocks and +10 mV running
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.param code=16

* bridge, +10 mV from the start, -10 mV from 1300 us for the reference gain
vexc exc 0 1.8
rtp exc bp 1k
rbp bp 0 1k
rtn exc bn 1k
rbn bn 0 1k
vsigp vinp bp pwl(0 5m 1300u 5m 1300.1u -5m)
vsign vinn bn pwl(0 -5m 1300u -5m 1300.1u 5m)

vck ck 0 pulse({vdd} 0 5u 2n 2n {5u-2n} 10u)
vckb ckb 0 pulse(0 {vdd} 5u 2n 2n {5u-2n} 10u)
rck ck clk 50
rckb ckb clkb 50

* supply and bias ramp together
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
* On the schematic with ota_stage1 extracted (signoff sim), a 500 ns step limit, against 100 ns: settle_us 31.51 against 31.29 us and gain_ref 50.123
* at tt, in 66% of the time; the clock edges still set the step where the outputs move.
tran 100n 1600u 0 500n uic
wrdata startup.txt v(voutp) v(voutn) v(xdut.vgp) v(xdut.vgn)
.endc
.end
