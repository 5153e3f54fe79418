Review run, headroom with the residual bias of either sign
* The frame bench's signal path through one frame, with the current of a
* residual bias beside the dark current (residual = 6.3 nA for 105 uV across
* 16.7 kohm, either sign). It prints the CTIA output's extremes, its
* ramp's deviation from a straight line at the 32 rising edges, and the Vds
* margins of the output's cascodes. Run at slow_cold at 0 and 20 nA, on a
* seed with a large buffer offset.
* The internal CTIA and buffer nets read here are listed in spice/probed_nets.toml, which the
* layout labels on metal, so an extracted core keeps their names.
.include $ROOT/benches/frame/circuit.sp
.include $ROOT/benches/frame/output.sp
.include $ROOT/benches/frame/bench_phases.sp
.param iphoto=0 residual=0 dark=0.76n
iphoto det det_far pwl(0 0 10u {iphoto})
iresidual det det_far pwl(0 0 10u {residual})
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(integrator) v(xctia.fb) v(xctia.yb)
tran 20n 845u 0 100n
rusage totcputime

* Take the output's extremes over the integration
meas tran ctia_max max v(integrator) from=38.5u to=837u
meas tran ctia_min min v(integrator) from=38.5u to=837u
print ctia_min ctia_max

* Take the cascodes' Vds margins
let vds_n = v(integrator) - v(xctia.fb)
let vds_p = v(xctia.yb) - v(integrator)
meas tran vds_n_min min vds_n from=38.5u to=837u
meas tran vds_p_min min vds_p from=38.5u to=837u
print vds_n_min vds_p_min

* Fit the ramp at the rising edges
let ts = vector(32)
let vs = vector(32)
let k = 0
while k lt 32
  let tk = 38.5u + k * 25u
  set tks = "$&tk"
  meas tran vk find v(integrator) at=$tks
  let ts[k] = tk
  let vs[k] = vk
  let k = k + 1
end
let mt = mean(ts)
let mv = mean(vs)
let slope = mean((ts - mt) * (vs - mv)) / mean((ts - mt) * (ts - mt))
let deviation = abs(vs - (mv + slope * (ts - mt)))
let swing = abs(vs[31] - vs[0])
let ramp_linearity_pct = maximum(deviation) / swing * 100
print ramp_linearity_pct
.endc
.end
