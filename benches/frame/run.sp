* Frame bench run
* Samples at E1 + 1 us and E32 + 1 us lie in the same chopper state, so the
* CTIA difference spans exactly 31 periods.
* Keep the truncation error tolerance tight: at the default of 7 the step
* grows across switch edges and the run stops with a step too small at vref.
.option method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
save v(out) v(integrator) v(det) v(det_far) i(vcapref)
tran 20n 870u 0 100n
meas tran out_end avg v(out) from=864u to=868u
meas tran ramp_start avg v(integrator) from=63.5u to=68.5u
meas tran ramp_end avg v(integrator) from=838.5u to=843.5u
let across_detector = v(det_far) - v(det)
meas tran far_offset avg across_detector from=70u to=850u
meas tran cap_current avg i(vcapref) from=63u to=862u
let frame_ramp = ramp_end - ramp_start
let frame_cint = abs(cap_current) * 800u / 1.6
echo "frame_out = $&out_end"
echo "frame_ramp = $&frame_ramp"
echo "frame_cint = $&frame_cint"
echo "frame_far_offset = $&far_offset"
.endc
