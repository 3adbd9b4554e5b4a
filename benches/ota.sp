* ota: open-loop gain of the OTA with its bias, choppers held in phase A
.include $ROOT/spice/ota.spice

vdd vdd 0 {vdd}
vbias bsup 0 {vdd}
.param iref=10u
iref bsup iref {iref}
vck clk 0 {vdd}
vckb clkb 0 0
xbias iref vbpf vbpc vbnc vref1 vcm vcmi vdd 0 bias
xota vgp vgn voutp voutn clk clkb iref vbpf vbpc vbnc vref1 vcm vdd 0 ota
cload_p voutp 0 2p
cload_n voutn 0 2p

* Bench only: the differential output returns to the inputs around VCMI through a low-pass
* whose corner (1 Gohm with 159 mF) lies far below 1 Hz, so the operating point is closed and
* the AC gain is open loop. a0_db is read at 100 Hz, above the OTA's own pole near 7 Hz, so it
* sits below the DC gain (97.6 against 118 dB at tt) and the row is conservative.
edc_p dcp 0 vol='v(vcmi) + (v(voutn) - v(voutp))/2'
edc_n dcn 0 vol='v(vcmi) + (v(voutp) - v(voutn))/2'
rdc_p dcp vgp_dc 1g noisy=0
rdc_n dcn vgn_dc 1g noisy=0
cdc_p vgp_dc 0 159m
cdc_n vgn_dc 0 159m
vin_p vgp vgp_dc dc 0 ac 0.5
vin_n vgn vgn_dc dc 0 ac 0.5 180
.nodeset v(voutp)={vdd/2} v(voutn)={vdd/2} v(xota.o1p)=0.62 v(xota.o1n)=0.62

.control
save voutp voutn xota.o1p xota.o1n vref1 vdd#branch @m.xota.xcmfb1.xm7.msky130_fd_pr__pfet_01v8_lvt[id] @m.xota.xcmfb1.xm8.msky130_fd_pr__pfet_01v8_lvt[id]
op
let vout_cm = (v(voutp) + v(voutn))/2
let o1_cm = (v(xota.o1p) + v(xota.o1n))/2
let idd_ota_ua = -i(vdd)*1e6
echo "vout_cm = $&vout_cm"
echo "o1_cm = $&o1_cm"
echo "idd_ota_ua = $&idd_ota_ua"

* CMFB1 range: the sense current left on the less loaded side, A (O1-gated) or B (VREF1-gated)
let i_a = abs(@m.xota.xcmfb1.xm7.msky130_fd_pr__pfet_01v8_lvt[id])
let i_b = abs(@m.xota.xcmfb1.xm8.msky130_fd_pr__pfet_01v8_lvt[id])
let cmfb1_margin_pct = 50*(i_a + i_b - abs(i_a - i_b))/(i_a + i_b)
echo "cmfb1_margin_pct = $&cmfb1_margin_pct"
ac dec 10 10 1k
let gdb = vdb(voutp, voutn)
meas ac a0_db find gdb at=100
echo "a0_db = $&a0_db"
.endc
.end
