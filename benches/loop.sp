* loop: phase margin of the signal loop and of both CMFB loops, choppers held in phase A
.include $ROOT/spice/ota.spice
.param code=16 iref=10u

* The macro and its OTA again, with every loop opened onto a probe port. The wiring must stay
* that of magpie_ccia and ota. All three probes sit in one copy, so the operating point is the
* closed macro's on every mismatch seed.
.subckt ota_open VGP VGN OPI ONI CLK CLKB IREF VBPF VBPC VBNC VREF1 VCM C1D C1L C2D C2L VDD VSS
xstage1 VGP VGN O1P O1N CLK CLKB IREF C1L VBPC VBNC VBNS VDD VSS ota_stage1
xcmfb1 O1P O1N VREF1 C1D VBNS VBPF IREF VDD VSS cmfb1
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

* choppers held in phase A, supply, trim code, bench bridge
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
vexc exc 0 1.8
rtp exc vinp 1k
rbp vinp 0 1k
rtn exc vinn 1k
rbn vinn 0 1k

xdut vinp vinn opi oni voutp voutn clk clkb iref trim4 trim3 trim2 trim1 trim0 c1d c1l c2d c2l vdd 0 ccia_open
cload_p voutp 0 2p
cload_n voutn 0 2p

* Bench only: the DC path of the held-phase fixture, around VCMI
edc_n dcn 0 vol='v(xdut.vcmi) + (v(voutp) - v(voutn))/2'
edc_p dcp 0 vol='v(xdut.vcmi) + (v(voutn) - v(voutp))/2'
rdc_n dcn xdut.vgn 1e12 noisy=0
rdc_p dcp xdut.vgp 1e12 noisy=0

* probes: signal at the OTA outputs, CMFB1 at the folding-source gates, CMFB2 at the load gates
vprobe_p opi voutp dc 0 ac 0
vprobe_n oni voutn dc 0 ac 0
iprobe_p 0 voutp dc 0 ac 0
iprobe_n 0 voutn dc 0 ac 0
vprobe_a c1d c1l dc 0 ac 0
iprobe_a 0 c1l dc 0 ac 0
vprobe_b c2d c2l dc 0 ac 0
iprobe_b 0 c2l dc 0 ac 0

.nodeset v(voutp)={vdd/2} v(voutn)={vdd/2}

* Double injection at each probe in turn: a voltage run and a current run, the others silent.
.control
save opi oni voutp voutn c1d c1l c2d c2l vprobe_p#branch vprobe_n#branch vprobe_a#branch vprobe_b#branch
op
let vout_cm = (v(voutp) + v(voutn))/2
echo "vout_cm = $&vout_cm"

alter vprobe_p acmag=1
alter vprobe_n acmag=1
alter @vprobe_n[acphase]=180
ac dec 10 1 100meg
alter vprobe_p acmag=0
alter vprobe_n acmag=0
alter iprobe_p acmag=1
alter iprobe_n acmag=1
alter @iprobe_n[acphase]=180
ac dec 10 1 100meg
alter iprobe_p acmag=0
alter iprobe_n acmag=0

alter vprobe_a acmag=1
ac dec 10 1 100meg
alter vprobe_a acmag=0
alter iprobe_a acmag=1
ac dec 10 1 100meg
alter iprobe_a acmag=0

alter vprobe_b acmag=1
ac dec 10 1 100meg
alter vprobe_b acmag=0
alter iprobe_b acmag=1
ac dec 10 1 100meg

* the signal loop from differential quantities, so that the common-mode part that an
* unbalanced seed adds to one side does not enter it
let tv_s = -(ac1.v(opi) - ac1.v(oni))/(ac1.v(voutp) - ac1.v(voutn))
let iy_s = -(ac2.i(vprobe_p) - ac2.i(vprobe_n))/2
let ti_s = iy_s/(1 - iy_s)
let t_s = (tv_s*ti_s - 1)/(tv_s + ti_s + 2)
let tv_a = -ac3.v(c1d)/ac3.v(c1l)
let iy_a = -ac4.i(vprobe_a)
let ti_a = iy_a/(1 - iy_a)
let t_a = (tv_a*ti_a - 1)/(tv_a + ti_a + 2)
let tv_b = -ac5.v(c2d)/ac5.v(c2l)
let iy_b = -ac6.i(vprobe_b)
let ti_b = iy_b/(1 - iy_b)
let t_b = (tv_b*ti_b - 1)/(tv_b + ti_b + 2)

wrdata loop.txt t_s t_a t_b
.endc
.end
