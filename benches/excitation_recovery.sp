* excitation_recovery: how long the gain takes to come back after the bridge excitation is switched
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.include $ROOT/benches/bridge.spi
.param v1=4m t1=20u t2=1

.control
save voutp voutn vdd vdd#branch xdut.xinb.pup_l

* Excitation of each case from the start, from 300 us and from 800 us, its last step and its
* length. Case 1 is the reference: its steps at 1 s and 2 s lie past the end.
compose level_start values 1.8 0 1.8
compose level_first values 1.8 1.8 0
compose step_first values 1 300u 300u
compose step_second values 2 1 800u
compose last_step values 0 300u 800u
compose stop_time values 300u 1.3m 1.8m

* Figures kept across cases are made before the first run, so that they stay in the constants
* plot while each run makes a plot of its own.
let reference = 0
let idd_ua = 0
let recovery_on_us = 0
let recovery_return_us = 0
let release_on_us = 0
let release_return_us = 0
let idd_off_ua = 0
let idd_off_peak_ua = 0

foreach case 1 2 3
  let index = $case - 1
  let exc0 = level_start[index]
  let exc1 = level_first[index]
  let texc1 = step_first[index]
  let texc2 = step_second[index]
  let step_time = last_step[index]
  let stop = stop_time[index]
  alterparam exc0=$&exc0
  alterparam exc1=$&exc1
  alterparam exc2=1.8
  alterparam texc1=$&texc1
  alterparam texc2=$&texc2
  reset
  tran 100n $&stop 0 100n
  let vd = v(voutp) - v(voutn)
  let idd = -i(vdd)

  if $case eq 1
    meas tran out_reference avg vd from=100u to=300u
    meas tran idd_steady avg idd from=100u to=300u
    let reference = out_reference
    let idd_ua = idd_steady*1e6
  else
    * the end of the last chopper period whose mean lies more than 0.25% from the reference
    let from = step_time
    let settled = step_time
    while from + 10u le stop + 1n
      let to = from + 10u
      meas tran out_period avg vd from=$&from to=$&to
      if abs(out_period/reference - 1) gt 2.5m
        let settled = to
      end
      let from = to
    end
    let recovery = (settled - step_time)*1e6

    * the tee lets the grounds go at the last fall of PUP_L
    let half = v(vdd)[0]/2
    meas tran tee_release when v(xdut.xinb.pup_l)=$&half fall=last
    let release = (tee_release - step_time)*1e6

    if $case eq 2
      let recovery_on_us = recovery
      let release_on_us = release
    else
      let recovery_return_us = recovery
      let release_return_us = release
      meas tran idd_off avg idd from=400u to=800u
      meas tran idd_off_peak max idd from=400u to=800u
      let idd_off_ua = idd_off*1e6
      let idd_off_peak_ua = idd_off_peak*1e6
    end
  end
end

echo "idd_ua = $&idd_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "idd_off_peak_ua = $&idd_off_peak_ua"
echo "release_on_us = $&release_on_us"
echo "recovery_on_us = $&recovery_on_us"
echo "release_return_us = $&release_return_us"
echo "recovery_return_us = $&recovery_return_us"
.endc
.end
