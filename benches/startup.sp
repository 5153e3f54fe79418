Channel start-up and calibration
* The whole channel with its logic, from a 10 us supply ramp, through the
* power-up calibration, to 100 us of dark frames. The supplies are valid at
* 10 us and rst_n rises at 20 us, 100 ns after a rising clk edge, which is the
* slowest release phase. The 1 MHz ripple is locked to clk, at the phase that
* ripple_phase gives in degrees.

.include $ROOT/spice/channel_core.spice
.include $ROOT/spice/channel.spice
.param ripple_phase=0
.param ripple_degrees={ripple_phase}
.param ripple_delay={0.9u + ripple_degrees / 360 * 1u}

* Ramp the supplies, ripple on vdd
vsupply vdd_ramp 0 pwl(0 0 10u {vdd})
vripple vdd vdd_ramp pulse(-0.025 0.025 {ripple_delay} 10n 10n 490n 1u)
vlogic vddl 0 pwl(0 0 10u {vddl})

* Feed vref, clk and rst_n through their source impedances
* clk falls at 7.4 us and rises at 19.9 us, then every 25 us.
vrefsrc vref_src 0 pwl(0 0 10u 1.1)
rref vref_src vref 1k
vclk clk_src 0 pulse({vddl} 0 7.4u 5n 5n 12.495u 25u)
rclk clk_src clk 500
vreset reset_src 0 pwl(0 0 20u 0 20.005u {vddl})
rreset reset_src rst_n 500
rtestload test_load 0 500
rtest0 test_code0 0 500
rtest1 test_code1 0 500
rtest2 test_code2 0 500
rtest3 test_code3 0 500
rtest4 test_code4 0 500
rtest5 test_code5 0 500

* Model the detector, dark
rdet det_far det 16.7k
cdet det_far det 6.1p
idark det det_far 0.76n

* Load the outputs with the next stages
xload out 0 cap_cmim w=36.5u l=36.5u
cdone cal_done 0 10f
cvalid out_valid 0 10f
ctrim0 trim0 0 10f
ctrim1 trim1 0 10f
ctrim2 trim2 0 10f
ctrim3 trim3 0 10f
ctrim4 trim4 0 10f
ctrim5 trim5 0 10f

XCHAN det det_far vref out clk rst_n cal_done out_valid trim0 trim1 trim2 trim3 trim4 trim5
+ test_load test_code0 test_code1 test_code2 test_code3 test_code4 test_code5 vdd vddl 0 channel

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(det) v(det_far) v(xchan.xcore.force) v(cal_done) v(vddl) v(out) v(xchan.integrator)
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(xchan.xcore.cmp)
tran 20n 440u 0 100n

* Time the calibration
let threshold = v(vddl)[length(time) - 1] / 2
meas tran done_at when v(cal_done)=$&threshold rise=1
let cal_done_us = done_at * 1e6 - 10
print cal_done_us

* Take the bias before trim across R_cal in step 1
let across_cal = v(xchan.xcore.force) - v(det)
meas tran before avg across_cal from=44.95u to=69.85u
let bias_before_uv = abs(before) * 1e6
print bias_before_uv

* Average the bias over 100 us of dark frames
let from_time = done_at + 2u
let to_time = from_time + 100u
let across_detector = v(det_far) - v(det)
meas tran after avg across_detector from=$&from_time to=$&to_time
let bias_uv = abs(after) * 1e6
print bias_uv

* Read the loaded code
let last = length(time) - 1
let code = 0
let weight = 1
let code = code + (v(trim0)[last] gt threshold) * 1
let code = code + (v(trim1)[last] gt threshold) * 2
let code = code + (v(trim2)[last] gt threshold) * 4
let code = code + (v(trim3)[last] gt threshold) * 8
let code = code + (v(trim4)[last] gt threshold) * 16
let code = code + (v(trim5)[last] gt threshold) * 32
echo "loaded trim code $&code"

* Keep the main waveforms for the datasheet plot
linearize across_detector v(xchan.integrator) v(out) v(cal_done)
wrdata startup_waveforms.txt across_detector v(xchan.integrator) v(out) v(cal_done)
.endc
.end
