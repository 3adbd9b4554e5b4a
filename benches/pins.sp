* pins: the macro through its pins alone, from a supply ramp to +4 mV and -4 mV, no .ic
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.param code=16 ramp=50u clock_start=60u tmeas=600u
.param bit4={floor(code/16)-2*floor(code/32)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* supply ramp, with IREF, the trim code, the bridge and the clocks coming up with it
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
bbias bsup 0 v=v(vdd)
iref bsup iref pwl(0 0 {ramp} 10u)
bt4 trim4 0 v=v(vdd)*bit4
bt3 trim3 0 v=v(vdd)*bit3
bt2 trim2 0 v=v(vdd)*bit2
bt1 trim1 0 v=v(vdd)*bit1
bt0 trim0 0 v=v(vdd)*bit0

* bridge of 1 kohm arms on VDD, balanced until tmeas, then +4 mV for 150 us and -4 mV
bexc exc 0 v=v(vdd)
rtp exc bp 1k
rbp bp 0 1k
rtn exc bn 1k
rbn bn 0 1k
vsigp vinp bp pwl(0 0 {tmeas} 0 {tmeas+100n} 2m {tmeas+150u} 2m {tmeas+150.1u} -2m)
vsign vinn bn pwl(0 0 {tmeas} 0 {tmeas+100n} -2m {tmeas+150u} -2m {tmeas+150.1u} 2m)

* clocks from a driver on VDD, CLK low until clock_start, 2 ns edges through 50 ohm
vphase phase 0 pulse(0 1 {clock_start} 2n 2n {5u-2n} 10u)
bck ck 0 v=v(phase)*v(vdd)
bckb ckb 0 v=(1-v(phase))*v(vdd)
vsense_ck ck ck_pin 0
vsense_ckb ckb ckb_pin 0
rck ck_pin clk 50
rckb ckb_pin clkb 50
* charge into each clock pin, integrated on 1 F so that the edges' current spikes are not sampled
fcharge_ck 0 charge_ck vsense_ck 1
ccharge_ck charge_ck 0 1
fcharge_ckb 0 charge_ckb vsense_ckb 1
ccharge_ckb charge_ckb 0 1

xdut vinp vinn voutp voutn clk clkb iref trim4 trim3 trim2 trim1 trim0 vdd 0 magpie_ccia
cload_p voutp 0 2p
cload_n voutn 0 2p

.control
* pup_l only times the window, and no internal node is driven
save voutp voutn vdd phase vsupply#branch charge_ck charge_ckb xdut.xinb.pup_l
tran 100n 900u 0 500n uic
wrdata pins.txt v(voutp) v(voutn) v(vdd) v(phase) xdut.xinb.pup_l

* supply current over 10 periods, and the charge that each clock pin takes on one rising edge
let idd = vsupply#branch
meas tran idd_avg avg idd from=800u to=900u
meas tran idd_balanced avg idd from=500u to=600u
let idd_ua = -idd_avg*1e6
let iref_ua = 10
let idd_total_ua = idd_ua + iref_ua
* CLK rises at 800 us and CLKB at 805 us
meas tran ck_before find v(charge_ck) at=799.9u
meas tran ck_after find v(charge_ck) at=804.9u
meas tran ckb_before find v(charge_ckb) at=804.9u
meas tran ckb_after find v(charge_ckb) at=809.9u
let ck_charge = ck_after - ck_before
let ckb_charge = ckb_after - ckb_before
meas tran vdd_end avg v(vdd) from=800u to=900u
let ck_load_ff = abs(ck_charge)/vdd_end*1e15
let ckb_load_ff = abs(ckb_charge)/vdd_end*1e15
echo "idd_ua = $&idd_ua"
echo "idd_total_ua = $&idd_total_ua"
echo "ck_load_ff = $&ck_load_ff"
echo "ckb_load_ff = $&ckb_load_ff"
.endc
.end
