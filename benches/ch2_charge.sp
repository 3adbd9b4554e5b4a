* ch2_charge: differential charge that one CH2 clock edge leaves on the virtual grounds
.include $ROOT/spice/ota.spice
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/cmfb1.spice
.include $ROOT/build/netlist/ota_stage2.spice
.include $ROOT/build/netlist/cmfb2.spice
.options reltol=1e-5 vntol=1e-9 abstol=1e-15

vdd vdd 0 {vdd}
vbias bsup 0 {vdd}
iref bsup iref 10u
xbias iref vbpf vbpc vbnc vref1 vcm vcmi vdd 0 bias
xota vgp vgn voutp voutn clk clkb iref vbpf vbpc vbnc vref1 vcm vdd 0 ota
cload_outp voutp 0 2p
cload_outn voutn 0 2p
.nodeset v(voutp)={vdd/2} v(voutn)={vdd/2} v(xota.o1p)=0.62 v(xota.o1n)=0.62

* Each virtual ground carries Cin + Cfb at mid-code plus 0.1 pF of wiring to a node held
* at VCMI. Bench only: 1 Tohm (noiseless) stands for the pseudo-resistors that set its DC.
ehold hold 0 vcmi 0 1
cload_p vgp hold 5.1p
cload_n vgn hold 5.1p
rdc_p vgp vcmi 1e12 noisy=0
rdc_n vgn vcmi 1e12 noisy=0

* Phase A until 2 us, phase B until 7 us, then phase A again: 2 ns edges through 50 ohm
vclk clk_source 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 7u 0 7.002u {vdd})
vclkb clkb_source 0 pwl(0 0 2u 0 2.002u {vdd} 7u {vdd} 7.002u 0)
rclk clk_source clk 50
rclkb clkb_source clkb 50

.control
save vgp vgn xota.xstage1.fp
tran 1n 11u

* charge on the loads across each edge, from the differential step after 3 us
let vd = v(vgp) - v(vgn)
meas tran vd_a0 find vd at=1.95u
meas tran vd_b find vd at=5u
meas tran vd_a1 find vd at=10u
let dq_fall_fc = 5.1e-12 * (vd_b - vd_a0) * 1e15
let dq_rise_fc = 5.1e-12 * (vd_a1 - vd_b) * 1e15
let dq_fc = max(abs(dq_fall_fc), abs(dq_rise_fc))
echo "dq_fall_fc = $&dq_fall_fc"
echo "dq_rise_fc = $&dq_rise_fc"
echo "dq_fc = $&dq_fc"

* folding-node settling after the falling edge: last time FP is off its value at 5 us
* by more than 1% of its peak excursion
meas tran fp_final find v(xota.xstage1.fp) at=5u
let fp_error = abs(v(xota.xstage1.fp) - fp_final)
meas tran fp_peak max fp_error from=2u to=5u
let fold_peak_mv = fp_peak * 1e3
let band = 0.01 * fp_peak
let t = time
let n = length(t) - 1
let fold_settle_ns = 0
while n > 0
  if t[n] > 2u
    if t[n] < 5u & fp_error[n] > band
      let fold_settle_ns = (t[n] - 2u) * 1e9
      break
    end
  end
  let n = n - 1
end
echo "fold_peak_mv = $&fold_peak_mv"
echo "fold_settle_ns = $&fold_settle_ns"
.endc
.end
