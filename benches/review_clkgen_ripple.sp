Review run, a dark frame with clkgen's phases at both ripple polarities
* The frame bench's signal path through one dark frame at the middle code,
* with clkgen making every chopper phase from clk, a VDDL square through
* 500 ohm with 5 ns edges, in place of the bench's phase sources. The 1 MHz
* ripple is locked to clk with its edges on the clk edges, and ripple_sign -1
* turns it over with its edges at the same instants. The CTIA ramp over 31
* periods and the bias across the detector over the 32 whole periods of the
* integration are printed for each polarity.
.include $ROOT/benches/frame/circuit.sp
.include $ROOT/benches/frame/output.sp
.param iphoto=0 dark=0.76n
iphoto det det_far pwl(0 0 10u {iphoto})

* Make the phases from clk
* clk rises at 12.5 us and every 25 us after, so E1 is a rising edge.
vclk clk_src 0 pulse(0 {vddl} 12.5u 5n 5n 12.495u 25u)
rclk clk_src clk 500
xclock clk ph1 ph1_b ph2 ph2_b bph1 bph1_b bph2 bph2_b vdd vddl 0 clkgen

* Set chgtol=1e-16, as every transient deck whose phases come from clkgen.
* Without it such runs stopped with a step too small: impact ionization in
* the kit's PSP cards turns a Newton excursion at clkgen's regenerative
* flips into a NaN. The deck has no XSPICE device, so xtrtol stays unset.
.option method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
save v(out) v(integrator) v(det) v(det_far)
tran 20n 845u 0 100n
rusage totcputime
meas tran ramp_start avg v(integrator) from=38.5u to=43.5u
meas tran ramp_end avg v(integrator) from=813.5u to=818.5u
let across_detector = v(det_far) - v(det)
meas tran far_offset avg across_detector from=37.5u to=837.5u
meas tran out_end avg v(out) from=840u to=844u
let ramp_mv = (ramp_end - ramp_start) * 1e3
let far_offset_uv = far_offset * 1e6
echo "clkgen_ramp_mv = $&ramp_mv"
echo "clkgen_far_offset_uv = $&far_offset_uv"
echo "clkgen_out = $&out_end"
.endc
.end
