* events_pins: the macro through its pins alone, a supply with ripple, a late clock and a pulsed bridge
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.param code=16 clock_start=100u
* excitation from the start, from ton1, from toff and from ton2; measurement from tmeas
.param exc0=1.8 ton1=1 toff=2 ton2=3 tmeas=600u

* supply from 0 in 10 us, then 60 mV of 10 kHz ripple; bias and trim follow it
bvdd vdd 0 v={vdd*min(time/10u, 1) + 60m*sin(2*pi*10k*time)*(time > 10u ? 1 : 0)}
bbias bsup 0 v=v(vdd)
iref bsup iref pwl(0 0 10u 10u)
bt4 trim4 0 v=v(vdd)
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* bridge: excitation switched by the system, +4 mV and then -4 mV from tmeas
vexc exc 0 pwl(0 {exc0} {ton1} {exc0} {ton1+1u} 1.8 {toff} 1.8 {toff+1u} 0 {ton2} 0 {ton2+1u} 1.8)
rtp exc bp 1k
rbp bp 0 1k
rtn exc bn 1k
rbn bn 0 1k
vsigp vinp bp pwl(0 0 {tmeas} 0 {tmeas+100n} 2m {tmeas+150u} 2m {tmeas+150.1u} -2m)
vsign vinn bn pwl(0 0 {tmeas} 0 {tmeas+100n} -2m {tmeas+150u} -2m {tmeas+150.1u} 2m)

* clocks from clock_start, at a fixed 1.8 V swing
vck ck 0 pulse(1.8 0 {clock_start} 2n 2n {5u-2n} 10u)
vckb ckb 0 pulse(0 1.8 {clock_start} 2n 2n {5u-2n} 10u)
rck ck clk 50
rckb ckb clkb 50

xdut vinp vinn voutp voutn clk clkb iref trim4 trim3 trim2 trim1 trim0 vdd 0 magpie_ccia
cload_p voutp 0 2p
cload_n voutn 0 2p

.control
save voutp voutn vdd bvdd#branch xdut.vgp xdut.vgn xdut.vcmi xdut.xinb.pup_l

* case 1: excitation from the start; case 2: on at 800 us, off at 1.6 ms, on at 2.1 ms
compose level_start values 1.8 0
compose on_first values 1 800u
compose off_time values 2 1.6m
compose on_second values 3 2.1m
compose measure_time values 600u 3.1m
let gain_1 = 0
let gain_2 = 0
let idd_off_ua = 0
let tee_closed_us = 0

foreach case 1 2
  let index = $case - 1
  let exc0 = level_start[index]
  let ton1 = on_first[index]
  let toff = off_time[index]
  let ton2 = on_second[index]
  let tmeas = measure_time[index]
  let stop = tmeas + 300u
  alterparam exc0=$&exc0
  alterparam ton1=$&ton1
  alterparam toff=$&toff
  alterparam ton2=$&ton2
  alterparam tmeas=$&tmeas
  reset
  tran 100n $&stop 0 500n uic

  * ten chopper periods at each level, one period of the ripple
  let vd = v(voutp) - v(voutn)
  let positive_from = tmeas + 50u
  let positive_to = tmeas + 150u
  let negative_from = tmeas + 200u
  meas tran out_pos avg vd from=$&positive_from to=$&positive_to
  meas tran out_neg avg vd from=$&negative_from to=$&stop
  let gain_$case = (out_pos - out_neg)/8m

  if $case eq 2
    let idd = -i(bvdd)
    meas tran idd_off avg idd from=1.7m to=2.1m
    let idd_off_ua = idd_off*1e6
    let closed = v(xdut.xinb.pup_l) gt v(vdd)/2
    let closed_time = integ(closed)
    meas tran closed_before find closed_time at=2.6m
    let tee_closed_us = (closed_time[length(closed_time) - 1] - closed_before)*1e6
  end
end

let gain_change_pct = abs(gain_2/gain_1 - 1)*100
echo "gain_1 = $&gain_1"
echo "gain_2 = $&gain_2"
echo "gain_change_pct = $&gain_change_pct"
echo "idd_off_ua = $&idd_off_ua"
echo "tee_closed_after_us = $&tee_closed_us"
.endc
.end
