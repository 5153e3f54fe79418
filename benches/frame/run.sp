* Frame bench run
* Samples at E1 + 1 us and E32 + 1 us lie in the same chopper state, so the
* CTIA difference spans exactly 31 periods. out is read in the hold after E33.
.param iphoto=0 dark=0.76n
iphoto det det_far pwl(0 0 10u {iphoto})
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(integrator) v(det) v(det_far) i(vcapref)
tran 20n 845u 0 100n
rusage totcputime
meas tran out_end avg v(out) from=840u to=844u
meas tran ramp_start avg v(integrator) from=38.5u to=43.5u
meas tran ramp_end avg v(integrator) from=813.5u to=818.5u
let across_detector = v(det_far) - v(det)
meas tran far_offset avg across_detector from=45u to=825u
meas tran cap_current avg i(vcapref) from=38u to=837u
let frame_ramp = ramp_end - ramp_start
let frame_cint = abs(cap_current) * 800u / 1.6

* Take out's movement in the hold
meas tran hold_high max v(out) from=838u to=844.9u
meas tran hold_low min v(out) from=838u to=844.9u
let frame_hold_mv = (hold_high - hold_low) * 1e3
echo "frame_out = $&out_end"
echo "frame_ramp = $&frame_ramp"
echo "frame_cint = $&frame_cint"
echo "frame_far_offset = $&far_offset"
echo "frame_hold_mv = $&frame_hold_mv"
.endc
