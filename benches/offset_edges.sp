* offset_edges: the offset bench with clock edges of 1 ns, 2 ns and 5 ns, in one run
.include $ROOT/spice/ota.spice
.include $ROOT/spice/magpie_ccia.spice
.include $ROOT/benches/bridge.spi

.control
save voutp voutn xdut.vgp xdut.vgn

* the fixture's clock timing, kept but for the edges; the step limit as in the offset bench
let clock = @vck[pulse]
let clockb = @vckb[pulse]
let high = clock[0]
let delay = clock[2]
let period = clock[6]
let low_time = clock[5] + clock[3]

foreach edge 1n 2n 5n
  let rise = $edge
  let width = low_time - rise
  alter @vck[pulse] = [ $&high 0 $&delay $&rise $&rise $&width $&period ]
  alter @vckb[pulse] = [ 0 $&high $&delay $&rise $&rise $&width $&period ]
  tran 100n 620u 0 500n
  let vd = v(voutp) - v(voutn)
  meas tran out_mean avg vd from=120u to=620u
  let offset_uv = out_mean/50.2*1e6
  echo "offset_uv_edge_$edge = $&offset_uv"
end
.endc
.end
