* excitation_late: gain with the bridge excitation on from the start, switched on late, and switched off and on again
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.include $ROOT/benches/bridge.spi
.param v1=4m v2=-4m

.control
save voutp voutn xdut.vgp xdut.vgn xdut.vcmi vdd#branch

* Excitation of each case: level from the start, after texc1 and after texc2. A step at 1 s
* or 2 s lies past the end of the case, so it never happens.
compose level_start values 1.8 0 1.8
compose level_first values 1.8 1.8 0
compose level_second values 1.8 1.8 1.8
compose step_first values 1 300u 300u
compose step_second values 2 2 800u

* +4 mV from the start of each case's measurement, 1 ms after its last step
compose measure_start values 20u 1300u 1800u

* Figures kept across cases are made here, before the first run, so that they stay in the
* constants plot while each run makes a plot of its own.
let gain_1 = 0
let gain_2 = 0
let gain_3 = 0
let idd_reference = 0
let idd_worst = 0
let vg_cm_err_mv = 0

foreach case 1 2 3
  let index = $case - 1
  let exc0 = level_start[index]
  let exc1 = level_first[index]
  let exc2 = level_second[index]
  let texc1 = step_first[index]
  let texc2 = step_second[index]
  let t1 = measure_start[index]
  let t2 = t1 + 150u
  let stop = t1 + 300u
  alterparam exc0=$&exc0
  alterparam exc1=$&exc1
  alterparam exc2=$&exc2
  alterparam texc1=$&texc1
  alterparam texc2=$&texc2
  alterparam t1=$&t1
  alterparam t2=$&t2
  reset

  * On the schematic with ota_stage1 extracted, a 500 ns step limit reads the gains within 0.003% of a 100 ns limit at tt in 40% less
  * time, and 1 us within 0.001% of 500 ns (supply_events 100.19% with both) in 20% less
  * again; the rows allow 0.25% and 115%.
  tran 100n $&stop 0 1u

  * gain over ten whole chopper periods at each level
  let vd = v(voutp) - v(voutn)
  let positive_from = t1 + 50u
  let negative_from = t2 + 50u
  meas tran out_pos avg vd from=$&positive_from to=$&t2
  meas tran out_neg avg vd from=$&negative_from to=$&stop
  let gain = (out_pos - out_neg)/8m
  let gain_$case = gain
  echo "gain_$case = $&gain"

  * ground common mode against VCMI over the period before +4 mV is applied
  let vg_cm = (v(xdut.vgp) + v(xdut.vgn))/2 - v(xdut.vcmi)
  let cm_from = t1 - 10u
  meas tran vg_cm_start avg vg_cm from=$&cm_from to=$&t1
  let cm_err = abs(vg_cm_start)*1000
  echo "vg_cm_err_mv_$case = $&cm_err"
  if cm_err gt vg_cm_err_mv
    let vg_cm_err_mv = cm_err
  end

  let idd = -i(vdd)
  if $case eq 1
    meas tran idd_case avg idd from=$&positive_from to=$&stop
    let idd_reference = idd_case
  end

  * supply current, one period at a time, from 100 us after each step to the next step or the end
  foreach step 1 2
    if $step eq 1
      let window_from = texc1 + 100u
      let window_to = texc2
    else
      let window_from = texc2 + 100u
      let window_to = stop
    end
    if window_to gt stop
      let window_to = stop
    end
    while window_from + 10u le window_to + 1n
      let window_end = window_from + 10u
      meas tran idd_period avg idd from=$&window_from to=$&window_end
      if idd_period gt idd_worst
        let idd_worst = idd_period
      end
      let window_from = window_end
    end
  end
end

let excitation_late_pct = abs(gain_2/gain_1 - 1)*100
if abs(gain_3/gain_1 - 1)*100 gt excitation_late_pct
  let excitation_late_pct = abs(gain_3/gain_1 - 1)*100
end
let idd_ua = idd_reference*1e6
let idd_worst_ua = idd_worst*1e6
let supply_events_pct = idd_worst/idd_reference*100
echo "idd_ua = $&idd_ua"
echo "idd_worst_ua = $&idd_worst_ua"
echo "vg_cm_err_mv = $&vg_cm_err_mv"
echo "excitation_late_pct = $&excitation_late_pct"
echo "supply_events_pct = $&supply_events_pct"
.endc
.end
