* bench fixture: bridge, clocks, bias, trim code and ADC loads around magpie_ccia
.param code=16 v1=0 v2=0 t1=20u t2=1
* clock duty cycle (CLK high) and bridge arm resistance
.param duty=0.5 rarm=1k
* IREF, which make integration-runs steps by 10% each way
.param iref=10u
* excitation: exc0 from the start, exc1 from texc1 and exc2 from texc2, each step a 1 us edge
.param exc0=1.8 exc1=1.8 exc2=1.8 texc1=1 texc2=2

* bridge, 4 arms of rarm from the excitation, series sources give the open-circuit input
vexc exc 0 pwl(0 {exc0} {texc1} {exc0} {texc1+1u} {exc1} {texc2} {exc1} {texc2+1u} {exc2})
rtp exc bp {rarm}
rbp bp 0 {rarm}
rtn exc bn {rarm}
rbn bn 0 {rarm}
vsigp vinp bp pwl(0 0 {t1} 0 {t1+100n} {v1/2} {t2} {v1/2} {t2+100n} {v2/2})
vsign vinn bn pwl(0 0 {t1} 0 {t1+100n} {-v1/2} {t2} {-v1/2} {t2+100n} {-v2/2})

* 100 kHz clocks, 2 ns edges, through 50 ohm
* The edges stay literal. A {param} edge lands one ulp (4e-25 s) off the literal 2n and
* moves the locked benches' figures in their last digits, so benches/offset_edges.sp alters them.
vck ck 0 pulse({vdd} 0 5u 2n 2n {5u-2n-(duty-0.5)*10u} 10u)
vckb ckb 0 pulse(0 {vdd} 5u 2n 2n {5u-2n-(duty-0.5)*10u} 10u)
rck ck clk 50
rckb ckb clkb 50

* supply, bias from its own source, trim code
vdd vdd 0 {vdd}
vbias bsup 0 {vdd}
iref bsup iref {iref}
vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 trim0 0 {vdd*(code-2*floor(code/2))}

xdut vinp vinn voutp voutn clk clkb iref trim4 trim3 trim2 trim1 trim0 vdd 0 magpie_ccia
cload_p voutp 0 2p
cload_n voutn 0 2p

* start at the common mode with the bridge balanced
.ic v(voutp)={vdd/2} v(voutn)={vdd/2}

* Bench only: O1P and O1N are tied to a copy of VREF1 through the operating point and let go
* at 3 ns, so stage 1 starts at its own reference at every corner and seed. The copy is a
* buffer, so the stage-1 current that the tie carries does not pull VREF1.
estart_ref start_ref 0 xdut.vref1 0 1
vstart start 0 pwl(0 1 2n 1 3n 0)
sstart_p xdut.xota.o1p start_ref start 0 start_tie
sstart_n xdut.xota.o1n start_ref start 0 start_tie
.model start_tie sw vt=0.5 vh=0 ron=1 roff=1e15

* power-up window already over: clock detector on, timer run out
.ic v(xdut.xinb.act)=0 v(xdut.xinb.vt)={vdd}
