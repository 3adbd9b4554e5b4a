* input_bias power-up: pulse width, virtual-ground reset and released leakage

* supply ramp and a VCMI divider that follows it
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vmeas vdd vdd_cell 0
rcm_top vdd vcmi 400k
rcm_bot vcmi 0 600k
ccm vcmi 0 2p

* 100 kHz clocks from the start, as in the startup bench
vck clk 0 pulse({vdd} 0 5u 2n 2n {5u-2n} 10u)
vckb clkb 0 pulse(0 {vdd} 5u 2n 2n {5u-2n} 10u)

* virtual grounds start at 0 V and 20 mV
xdut vgp vgn vcmi vdd_cell 0 clk clkb input_bias
cgp vgp 0 8p
cgn vgn 0 8p
.ic v(vgp)=0 v(vgn)=20m

* second copy with its virtual grounds 1 mV above and below its own VCMI
vcm_probe vcm_probe 0 dc {0.6*vdd} pwl(0 0 10u {0.6*vdd})
vstep_p vgp_probe vcm_probe 1m
vstep_n vcm_probe vgn_probe 1m
xprobe vgp_probe vgn_probe vcm_probe vdd 0 clk clkb input_bias

* The released virtual grounds float on teraohms, so the default reltol leaves
* mV of charge error on them. gmin is lowered so it does not swamp the fA currents.
.option reltol=1e-5 gmin=1e-15

.control
set num_threads=1
save vdd xdut.pup_l xdut.act xdut.vt xdut.vs xdut.far vgp vgn vcmi
tran 0.2u 1m

* pulse width and state after release
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran t_rise when v(xdut.pup_l)=$&half rise=last
meas tran t_fall when v(xdut.pup_l)=$&half fall=last
meas tran vgp_end avg v(vgp) from=0.8m to=1m
meas tran vgn_end avg v(vgn) from=0.8m to=1m
meas tran vcmi_end avg v(vcmi) from=0.8m to=1m
let pulse = (t_fall - t_rise) * 1e6
let cm_err = abs((vgp_end + vgn_end) / 2 - vcmi_end) * 1e3
let diff = abs(vgp_end - vgn_end) * 1e3
echo "pulse_us = $&pulse"
echo "vg_cm_err_mv = $&cm_err"
echo "vg_diff_mv = $&diff"

* Released state. The tight reltol stalls gmin stepping on the teraohm
* nodes and ngspice then falls back to a transient op, so loosen it here and
* check that both ops land in the released state.
option reltol=1e-3
save all
op
let ip_above = i(vstep_p)
let in_below = i(vstep_n)
let idd = i(vmeas) * 1e6
let released = v(xdut.pup_l) lt 0.05 * v(vdd) and v(xprobe.pup_l) lt 0.05 * v(vdd) and abs(v(vcmi) - 0.6 * v(vdd)) lt 1m
alter vstep_p dc=-1m
alter vstep_n dc=-1m
op
let released = op1.released and v(xprobe.pup_l) lt 0.05 * v(vdd)
let r_p = 2m / abs(op1.ip_above - i(vstep_p))
let r_n = 2m / abs(op1.in_below - i(vstep_n))
let leak_p = abs(op1.ip_above + i(vstep_p)) / 2
let leak_n = abs(op1.in_below + i(vstep_n)) / 2
let rpseudo = r_p / 1e9
if r_n lt r_p
  let rpseudo = r_n / 1e9
end
let ileak = leak_p * 1e15
if leak_n gt leak_p
  let ileak = leak_n * 1e15
end
let idd = op1.idd
if released
  echo "idd_static_ua = $&idd"
  echo "rpseudo_gohm = $&rpseudo"
  echo "ileak_fa = $&ileak"
else
  echo "idd_static_ua = nan"
  echo "rpseudo_gohm = nan"
  echo "ileak_fa = nan"
end
.endc
.end
