* held-phase fixture: CLK high, bridge balanced, bench-only DC loop
.param code=16 iref=10u

* bridge with a differential AC input, referred to its open-circuit voltage
vexc exc 0 1.8
rtp exc bp 1k
rbp bp 0 1k
rtn exc bn 1k
rbn bn 0 1k
vsigp vinp bp dc 0 ac 0.5
vsign vinn bn dc 0 ac 0.5 180

* choppers held in phase A
vck ck 0 {vdd}
vckb ckb 0 0
rck ck clk 50
rckb ckb clkb 50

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

* Bench only: with the choppers stopped nothing closes the loop at DC. 1 Tohm, noiseless,
* into each virtual ground from the output it feeds back to in phase A (corner 1.6 Hz with
* Cfb). It carries only the differential output around VCMI, because at ss_cold the
* pseudo-resistors are far above 1 Tohm and a plain resistor would set the VG common mode
* from the outputs, which latches the tail in triode.
edc_n dcn 0 vol='v(xdut.vcmi) + (v(voutp) - v(voutn))/2'
edc_p dcp 0 vol='v(xdut.vcmi) + (v(voutn) - v(voutp))/2'
rdc_n dcn xdut.vgn 1e12 noisy=0
rdc_p dcp xdut.vgp 1e12 noisy=0

* the operating point with the common mode where chopping holds it
.nodeset v(voutp)={vdd/2} v(voutn)={vdd/2} v(xdut.xota.o1p)=0.62 v(xdut.xota.o1n)=0.62
