Review run, a bright frame then two dark ones
* The frame bench's signal path through three frames: 20 nA in the first,
* switched off with a 10 ns edge at its E33, then two dark frames. The second
* frame's result, read after a bright frame, is compared with the third's,
* read after a dark one, in percent of the full scale between the first and
* the third. out must hold through the first half of each reset period, and
* the low-pass must reach its reset level before the clamp opens.
* The bias across the detector is averaged over each frame's integration and
* over its whole 825 us, reset included, which must agree within 10 uV, and
* its peak in each reset period is printed.
.include $ROOT/benches/frame/circuit.sp
.include $ROOT/benches/frame/output.sp
.include $ROOT/benches/frame/bench_phases.sp
.param dark=0.76n
iphoto det det_far pwl(0 0 10u 20n 837.5u 20n 837.51u 0)
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(integrator) v(lpf_out) v(det) v(det_far)
tran 20n 2513u 0 100n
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
* It returns to the same level after a bright and after a dark frame.
meas tran lpf_after_bright find v(lpf_out) at=862.4u
meas tran lpf_after_dark find v(lpf_out) at=2512.4u
let lpf_settle_mv = abs(lpf_after_bright - lpf_after_dark) * 1e3
print lpf_settle_mv

* Average the bias over each frame
let across = v(det_far) - v(det)
meas tran bias_bright_integration avg across from=37.5u to=837.5u
meas tran bias_bright_whole avg across from=37.5u to=862.5u
meas tran bias_second_integration avg across from=862.5u to=1662.5u
meas tran bias_second_whole avg across from=862.5u to=1687.5u
meas tran bias_third_integration avg across from=1687.5u to=2487.5u
meas tran bias_third_whole avg across from=1687.5u to=2512.5u
let reset_shift_bright_uv = (bias_bright_whole - bias_bright_integration) * 1e6
let reset_shift_second_uv = (bias_second_whole - bias_second_integration) * 1e6
let reset_shift_third_uv = (bias_third_whole - bias_third_integration) * 1e6
print bias_bright_integration bias_bright_whole reset_shift_bright_uv
print bias_second_integration bias_second_whole reset_shift_second_uv
print bias_third_integration bias_third_whole reset_shift_third_uv

* Find the peaks in each reset period
meas tran reset_low_bright min across from=837.5u to=862.5u
meas tran reset_high_bright max across from=837.5u to=862.5u
meas tran reset_low_second min across from=1662.5u to=1687.5u
meas tran reset_high_second max across from=1662.5u to=1687.5u
meas tran reset_low_third min across from=2487.5u to=2512.5u
meas tran reset_high_third max across from=2487.5u to=2512.5u
.endc
.end
