* magpie_ccia example: 1 kohm bridge, +10 mV then -10 mV, trim code 16, tt
* Runs in build/views after make views, with the .spiceinit there: ngspice -b example.sp

.include corners/tt.spice
.include magpie_ccia_extracted.spice

.param code=16

* supply and reference current, ramped from 0 in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
iref vdd iref pwl(0 0 10u 10u)

* bridge on VDD, four 1 kohm arms, +10 mV from the start and -10 mV from 800 us
rtp vdd bp 1k
rbp bp 0 1k
rtn vdd bn 1k
rbn bn 0 1k
vsigp vinp bp pwl(0 5m 800u 5m 800.1u -5m)
vsign vinn bn pwl(0 -5m 800u -5m 800.1u 5m)

* 100 kHz clocks from the start, 2 ns edges, 50 ohm drivers
vck ck 0 pulse({vdd} 0 5u 2n 2n {5u-2n} 10u)
vckb ckb 0 pulse(0 {vdd} 5u 2n 2n {5u-2n} 10u)
rck ck clk 50
rckb ckb clkb 50

* trim code, each bit at VDD or 0
et4 trim4 0 vdd 0 {floor(code/16)-2*floor(code/32)}
et3 trim3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
et2 trim2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
et1 trim1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
et0 trim0 0 vdd 0 {code-2*floor(code/2)}

xamp vinp vinn voutp voutn clk clkb iref trim4 trim3 trim2 trim1 trim0 vdd 0 magpie_ccia
cload_p voutp 0 2p
cload_n voutn 0 2p

.control
save voutp voutn
* The power-up window of the input bias ends within about 0.5 ms of the first clock edge,
* so the gain is read after 600 us.
tran 100n 1100u 0 500n uic
wrdata example.txt v(voutp) v(voutn)
let vd = v(voutp) - v(voutn)
meas tran out_pos avg vd from=600u to=800u
meas tran out_neg avg vd from=900u to=1100u
let gain = (out_pos - out_neg)/20m
echo "gain = $&gain"
.endc
.end
