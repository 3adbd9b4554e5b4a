* stage2_bound: stage-2 load current with the stage-1 outputs pulled to VDD, choppers held
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.include $ROOT/benches/held.spi

* Bench only: 1 kohm switches from VDD onto O1P and O1N, closed at 60 us. This is the state a
* starved first-stage tail leaves, where CMFB1 can no longer hold the O1 common mode.
vforce force 0 pwl(0 0 60u 0 60.1u 1)
sforce_p vdd xdut.xota.o1p force 0 force_switch
sforce_n vdd xdut.xota.o1n force 0 force_switch
.model force_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

.control
save voutp voutn xdut.xota.o1p xdut.xota.o1n xdut.xota.vbp2 vdd#branch
+ @m.xdut.xota.xstage2.xm3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xstage2.xm4.msky130_fd_pr__pfet_01v8[id]
tran 20n 160u 0 20n
let load = abs(@m.xdut.xota.xstage2.xm3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xota.xstage2.xm4.msky130_fd_pr__pfet_01v8[id])
let idd = -i(vdd)

* normal operating point before the switches close, forced state after
meas tran load_nominal avg load from=40u to=60u
meas tran load_forced avg load from=120u to=160u
meas tran load_peak max load from=60u to=160u
meas tran idd_nominal avg idd from=40u to=60u
meas tran idd_forced avg idd from=120u to=160u
meas tran o1_forced avg v(xdut.xota.o1p) from=120u to=160u
meas tran vbp2_nominal avg v(xdut.xota.vbp2) from=40u to=60u
meas tran vbp2_forced avg v(xdut.xota.vbp2) from=120u to=160u

let load_ratio = load_forced/load_nominal
let load_peak_ratio = load_peak/load_nominal
let load_nominal_ua = 1e6*load_nominal
let load_forced_ua = 1e6*load_forced
let idd_nominal_ua = 1e6*idd_nominal
let idd_forced_ua = 1e6*idd_forced
let o1_forced_mv = 1000*o1_forced
let vbp2_nominal_mv = 1000*vbp2_nominal
let vbp2_forced_mv = 1000*vbp2_forced
echo "load_ratio = $&load_ratio"
echo "load_peak_ratio = $&load_peak_ratio"
echo "load_nominal_ua = $&load_nominal_ua"
echo "load_forced_ua = $&load_forced_ua"
echo "idd_nominal_ua = $&idd_nominal_ua"
echo "idd_forced_ua = $&idd_forced_ua"
echo "o1_forced_mv = $&o1_forced_mv"
echo "vbp2_nominal_mv = $&vbp2_nominal_mv"
echo "vbp2_forced_mv = $&vbp2_forced_mv"
.endc
.end
