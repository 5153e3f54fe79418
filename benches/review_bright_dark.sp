Review run, a bright frame then two dark ones
* The frame bench's signal path through three frames: 20 nA in the first,
* switched off with a 10 ns edge at its E33, then two dark frames. The second
* frame's result, read after a bright frame, is compared with the third's,
* read after a dark one, in percent of the full scale between the first and
* the third. out must hold through the first half of each reset period, and
* the low-pass must reach the CTIA's reset level before the clamp opens.
.include $ROOT/benches/frame/circuit.sp
.param dark=0.76n
iphoto det det_far pwl(0 0 10u 20n 837.5u 20n 837.51u 0)
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(integrator) v(lpf_out)
tran 20n 2495u 0 100n
rusage totcputime

* Read each frame's result in its hold
meas tran out_bright avg v(out) from=840u to=844u
meas tran out_after_bright avg v(out) from=1665u to=1669u
meas tran out_after_dark avg v(out) from=2490u to=2494u
let full_scale = out_bright - out_after_dark
let carry_pct = abs(out_after_bright - out_after_dark) / abs(full_scale) * 100
print full_scale carry_pct

* Check the hold in the first half of the reset period
meas tran hold_high max v(out) from=838u to=849.5u
meas tran hold_low min v(out) from=838u to=849.5u
let hold_drift_mv = (hold_high - hold_low) * 1e3
print hold_drift_mv

* Check the low-pass at the clamp's opening
meas tran lpf_at_open find v(lpf_out) at=862.4u
meas tran ctia_at_open find v(integrator) at=862.4u
let lpf_settle_mv = abs(lpf_at_open - ctia_at_open) * 1e3
print lpf_settle_mv
.endc
.end
