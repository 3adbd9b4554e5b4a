* kick: bias nodes and both CMFB loops after a 5% step of IREF, choppers held
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.include $ROOT/benches/held.spi

* 0.5 uA more into IREF at 2 us
ikick bsup iref dc 0 pulse(0 0.5u 2u 10n 10n 1 2)

.control
save xdut.vbpf xdut.vref1 xdut.xota.vfold xdut.xota.vbns xdut.xota.o1p xdut.xota.o1n voutp voutn
tran 10n 40u
let o1_cm = (v(xdut.xota.o1p) + v(xdut.xota.o1n))/2
let out_cm = (v(voutp) + v(voutn))/2

* a ringing loop is still swinging 30 us after the step, a settled one has stopped
meas tran pp_vbpf pp v(xdut.vbpf) from=30u to=40u
meas tran pp_vref1 pp v(xdut.vref1) from=30u to=40u
meas tran pp_vfold pp v(xdut.xota.vfold) from=30u to=40u
meas tran pp_vbns pp v(xdut.xota.vbns) from=30u to=40u
meas tran pp_o1 pp o1_cm from=30u to=40u
meas tran pp_out pp out_cm from=30u to=40u
meas tran step_vbpf pp v(xdut.vbpf) from=1u to=30u
let ring_mv = 1000*max(max(max(pp_vbpf, pp_vref1), max(pp_vfold, pp_vbns)), max(pp_o1, pp_out))
let step_vbpf_mv = 1000*step_vbpf
echo "step_vbpf_mv = $&step_vbpf_mv"
echo "ring_mv = $&ring_mv"
.endc
.end
