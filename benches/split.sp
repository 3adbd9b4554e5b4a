* split: static unchopped offset per seed, and the virtual-ground shift of a 1 mV gate step per device group
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.param code=16 phase=1

* bridge, balanced, with a differential AC input for the gain
vexc exc 0 1.8
rtp exc bp 1k
rbp bp 0 1k
rtn exc bn 1k
rbn bn 0 1k
vsigp vinp bp dc 0 ac 0.5
vsign vinn bn dc 0 ac 0.5 180

* choppers held, phase A with phase=1 and phase B with phase=0
vck ck 0 {vdd*phase}
vckb ckb 0 {vdd*(1-phase)}
rck ck clk 50
rckb ckb clkb 50

vdd vdd 0 {vdd}
vbias bsup 0 {vdd}
iref bsup iref 10u
vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 trim0 0 {vdd*(code-2*floor(code/2))}

xdut vinp vinn voutp voutn clk clkb iref trim4 trim3 trim2 trim1 trim0 vdd 0 magpie_ccia
cload_p voutp 0 2p
cload_n voutn 0 2p

* Bench only: the DC loop of the held-phase fixture, crossed in phase A as CH3 is, and
* straight in phase B.
edc_n dcn 0 vol='v(xdut.vcmi) + (2*phase-1)*(v(voutp) - v(voutn))/2'
edc_p dcp 0 vol='v(xdut.vcmi) - (2*phase-1)*(v(voutp) - v(voutn))/2'
rdc_n dcn xdut.vgn 1e12 noisy=0
rdc_p dcp xdut.vgp 1e12 noisy=0

* Gate steps as drain currents of gm times 1 mV, one device of each group, P side, and all
* four units of the P sink. A step always adds to the device's own current.
ipair xdut.xota.xstage1.dp xdut.xota.xstage1.tail dc 0 ac 0
ipair_cascode xdut.xota.xstage1.fp xdut.xota.xstage1.dp dc 0
ifolding vdd xdut.xota.xstage1.fp dc 0
iswitch xdut.xota.xstage1.fp xdut.xota.xstage1.cp dc 0
ipfet_cascode xdut.xota.xstage1.cp xdut.xota.o1p dc 0
isink xdut.xota.o1p xdut.xota.xstage1.sp dc 0
isink2 xdut.xota.xstage1.sp xdut.xota.xstage1.sp2 dc 0
isink3 xdut.xota.xstage1.sp2 xdut.xota.xstage1.sp3 dc 0
isink4 xdut.xota.xstage1.sp3 0 dc 0
icmfb1 xdut.xota.xcmfb1.a xdut.xota.xcmfb1.t1 dc 0
istage2 voutp 0 dc 0

.nodeset v(voutp)={vdd/2} v(voutn)={vdd/2} v(xdut.xota.o1p)=0.62 v(xdut.xota.o1n)=0.62

.control
save voutp voutn xdut.vgp xdut.vgn

* Phase A. Results are kept as variables, because every analysis opens a new plot.
op
let vg = v(xdut.vgp) - v(xdut.vgn)
set vg_a = "$&vg"
let i_pair = 1m*@m.xdut.xota.xstage1.xm1.msky130_fd_pr__nfet_01v8[gm]
let i_pair_cascode = 1m*@m.xdut.xota.xstage1.xm18.msky130_fd_pr__nfet_01v8[gm]
let i_folding = 1m*@m.xdut.xota.xstage1.xm4.msky130_fd_pr__pfet_01v8[gm]
let i_switch = 1m*@m.xdut.xota.xstage1.xm6.msky130_fd_pr__pfet_01v8_lvt[gm]
let i_pfet_cascode = 1m*@m.xdut.xota.xstage1.xm14.msky130_fd_pr__pfet_01v8_lvt[gm]
let i_sink = 1m*@m.xdut.xota.xstage1.xm16.msky130_fd_pr__nfet_01v8[gm]
let i_sink2 = 1m*@m.xdut.xota.xstage1.xm20.msky130_fd_pr__nfet_01v8[gm]
let i_sink3 = 1m*@m.xdut.xota.xstage1.xm22.msky130_fd_pr__nfet_01v8[gm]
let i_sink4 = 1m*@m.xdut.xota.xstage1.xm24.msky130_fd_pr__nfet_01v8[gm]
let i_cmfb1 = 1m*@m.xdut.xota.xcmfb1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let i_stage2 = 1m*@m.xdut.xota.xstage2.xm1.msky130_fd_pr__nfet_01v8[gm]
set i_pair = "$&i_pair"
set i_pair_cascode = "$&i_pair_cascode"
set i_folding = "$&i_folding"
set i_switch = "$&i_switch"
set i_pfet_cascode = "$&i_pfet_cascode"
set i_sink = "$&i_sink"
set i_sink2 = "$&i_sink2"
set i_sink3 = "$&i_sink3"
set i_sink4 = "$&i_sink4"
set i_cmfb1 = "$&i_cmfb1"
set i_stage2 = "$&i_stage2"

* one group at a time
alter ipair dc = $i_pair
op
let shift = 1e6*(v(xdut.vgp) - v(xdut.vgn) - $vg_a)
set shift_pair = "$&shift"
alter ipair dc = 0

alter ipair_cascode dc = $i_pair_cascode
op
let shift = 1e6*(v(xdut.vgp) - v(xdut.vgn) - $vg_a)
set shift_pair_cascode = "$&shift"
alter ipair_cascode dc = 0

alter ifolding dc = $i_folding
op
let shift = 1e6*(v(xdut.vgp) - v(xdut.vgn) - $vg_a)
set shift_folding = "$&shift"
alter ifolding dc = 0

alter iswitch dc = $i_switch
op
let shift = 1e6*(v(xdut.vgp) - v(xdut.vgn) - $vg_a)
set shift_switch = "$&shift"
alter iswitch dc = 0

alter ipfet_cascode dc = $i_pfet_cascode
op
let shift = 1e6*(v(xdut.vgp) - v(xdut.vgn) - $vg_a)
set shift_pfet_cascode = "$&shift"
alter ipfet_cascode dc = 0

alter isink dc = $i_sink
alter isink2 dc = $i_sink2
alter isink3 dc = $i_sink3
alter isink4 dc = $i_sink4
op
let shift = 1e6*(v(xdut.vgp) - v(xdut.vgn) - $vg_a)
set shift_sink = "$&shift"
alter isink dc = 0
alter isink2 dc = 0
alter isink3 dc = 0
alter isink4 dc = 0

alter icmfb1 dc = $i_cmfb1
op
let shift = 1e6*(v(xdut.vgp) - v(xdut.vgn) - $vg_a)
set shift_cmfb1 = "$&shift"
alter icmfb1 dc = 0

alter istage2 dc = $i_stage2
op
let shift = 1e6*(v(xdut.vgp) - v(xdut.vgn) - $vg_a)
set shift_stage2 = "$&shift"
alter istage2 dc = 0

* The noise gain refers a virtual-ground offset to the bridge: the pair step again as an
* AC current at 100 Hz, where Cfb closes the loop, against the bridge's own gain.
op
ac lin 1 100 100
let g = mag(v(voutp) - v(voutn))
set gain_bridge = "$&g"
alter vsigp acmag = 0
alter vsign acmag = 0
alter ipair acmag = $i_pair
ac lin 1 100 100
let g = mag(v(voutp) - v(voutn))/$gain_bridge/abs($shift_pair*1e-6)
set noise_gain = "$&g"
alter ipair acmag = 0

* phase B; the seed's mismatch stays through alterparam and reset
alterparam phase=0
reset
op
let vg_b = v(xdut.vgp) - v(xdut.vgn)

* signed as the chopped mean of VOUTP - VOUTN
let static_vg_uv = 1e6*(vg_b - $vg_a)/2
let static_uv = static_vg_uv*$noise_gain

echo "static_uv = $&static_uv"
echo "static_vg_uv = $&static_vg_uv"
echo "noise_gain = $noise_gain"
echo "shift_pair_uv = $shift_pair"
echo "shift_pair_cascode_uv = $shift_pair_cascode"
echo "shift_folding_uv = $shift_folding"
echo "shift_switch_uv = $shift_switch"
echo "shift_pfet_cascode_uv = $shift_pfet_cascode"
echo "shift_sink_uv = $shift_sink"
echo "shift_cmfb1_uv = $shift_cmfb1"
echo "shift_stage2_uv = $shift_stage2"
.endc
.end
