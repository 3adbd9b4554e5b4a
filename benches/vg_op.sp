* vg_op: virtual grounds at the chopping operating point, power-up switch open
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.include $ROOT/benches/bridge.spi

* The operating point of a transient is the one every chopping bench starts from, with the
* fixture's .ic lines; a plain op would drop them.
.control
save vdd xdut.vgp xdut.vgn xdut.vcmi xdut.xinb.pup_l
tran 1n 2n
let vgp = v(xdut.vgp)[0]
let vgn = v(xdut.vgn)[0]
let vcmi = v(xdut.vcmi)[0]
let open = v(xdut.xinb.pup_l)[0] lt 0.1 * v(vdd)[0]
let vg_diff_mv = abs(vgp - vgn) * 1000
let vg_vcmi_mv = abs(vgp - vcmi) * 1000
if abs(vgn - vcmi) gt abs(vgp - vcmi)
  let vg_vcmi_mv = abs(vgn - vcmi) * 1000
end
let vgp_below_mv = (vcmi - vgp) * 1000
let vgn_below_mv = (vcmi - vgn) * 1000
echo "vgp_below_mv = $&vgp_below_mv"
echo "vgn_below_mv = $&vgn_below_mv"
if open
  echo "vg_diff_mv = $&vg_diff_mv"
  echo "vg_vcmi_mv = $&vg_vcmi_mv"
else
  echo "vg_diff_mv = nan"
  echo "vg_vcmi_mv = nan"
end
.endc
.end
