* supply_ripple: 60 mV of 10 kHz ripple on a 1.8 V supply, clocks running, bridge balanced
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.include $ROOT/benches/bridge.spi

.control
* The supply is 1.8 V at every corner, so that the ripple stays inside 1.71 to 1.89 V, and the
* corners set only the process, temperature and passives. The clocks, trim pins and IREF's
* supply follow {vdd}, so it is altered as a parameter before the ripple is put on the source.
alterparam vdd=1.8
reset
alter @vdd[sin] = [ 1.8 60m 10k ]

save vdd xdut.xinb.pup_l
tran 100n 800u 0 100n

* time the tee holds the grounds after 300 us
let closed = v(xdut.xinb.pup_l) gt v(vdd)/2
let closed_time = integ(closed)
meas tran closed_before find closed_time at=300u
let tee_closed_us = (closed_time[length(closed_time) - 1] - closed_before)*1e6

meas tran supply_min min v(vdd) from=300u to=800u
meas tran supply_max max v(vdd) from=300u to=800u
echo "supply_min = $&supply_min"
echo "supply_max = $&supply_max"
echo "tee_closed_us = $&tee_closed_us"
.endc
.end
