* ground_comparator: trip points of the input_bias ground comparator, clock held
vdd vdd 0 {vdd}
rcm_top vdd vcmi 400k
rcm_bot vcmi 0 600k

* both grounds moved together around VCMI
vdv dv 0 0
edp vgp vcmi dv 0 1
edn vgn vcmi dv 0 1

* clock held, so VS is tied to VCMI
vck clk 0 {vdd}
vckb clkb 0 0

xdut vgp vgn vcmi vdd 0 clk clkb input_bias

.control
save vdd xdut.above_b xdut.below xdut.far
dc vdv -40m 40m 0.25m
let half = v(vdd)[0] / 2
meas dc above when v(xdut.above_b)=$&half fall=1
meas dc below when v(xdut.below)=$&half fall=1
let trip_above_mv = above * 1000
let trip_below_mv = -below * 1000
let trip_min_mv = min(trip_above_mv, trip_below_mv)
let trip_max_mv = max(trip_above_mv, trip_below_mv)
let offset_mv = (trip_above_mv - trip_below_mv) / 2
let offset_abs_mv = abs(offset_mv)

* FAR must be low with the grounds at VS and high at both ends
let far_mid = v(xdut.far)[160] lt half
let far_ends = v(xdut.far)[0] gt half and v(xdut.far)[320] gt half
if far_mid and far_ends
  echo "trip_above_mv = $&trip_above_mv"
  echo "trip_below_mv = $&trip_below_mv"
  echo "trip_min_mv = $&trip_min_mv"
  echo "trip_max_mv = $&trip_max_mv"
  echo "offset_mv = $&offset_mv"
  echo "offset_abs_mv = $&offset_abs_mv"
else
  echo "trip_min_mv = nan"
  echo "trip_max_mv = nan"
end
.endc
.end
