* Logic cosimulation: channel_logic through d_cosim
* The channel is behavioural: cmp = (bias < 0) with
* bias = offset + (code - 32 - 0.5*half) * 90 uV, from the logic's own trim
* and half outputs. No vdd ripple: the logic runs on VDDL alone.

.param offset = 1m
.param lsb = 90u

* supply logic
vvddl vddl 0 {vddl}

* drive clock through 500 ohm
vclock clock_source 0 pulse(0 {vddl} 1u 10n 10n 12.49u 25u)
rclock clock_source clk 500
cclock clk 0 10f

* release reset at 10 us
vreset reset_source 0 pwl(0 0 10u 0 10.01u {vddl})
rreset reset_source rst_n 500
creset rst_n 0 10f

* hold test inputs low
vtest test_source 0 0
rtest test_source test_low 500

* model channel and comparator
bchannel cmp_source 0 v = {vddl} * ((offset + (v(trim5) * 32 + v(trim4) * 16 + v(trim3) * 8
+ + v(trim2) * 4 + v(trim1) * 2 + v(trim0)) / {vddl} * lsb - (32 + 0.5 * v(half) / {vddl}) * lsb) < 0 ? 1 : 0)
rcmp cmp_source cmp 500
ccmp cmp 0 10f

* bridge inputs to logic
ainputs [clk rst_n cmp test_low] [clk_d rst_n_d cmp_d test_low_d] input_bridge
.model input_bridge adc_bridge (in_low = {vddl / 2} in_high = {vddl / 2} rise_delay = 5n fall_delay = 5n)

* run channel logic
alogic [clk_d rst_n_d cmp_d test_low_d test_low_d test_low_d test_low_d test_low_d test_low_d test_low_d]
+ [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d half_d cal_d ctia_rst_d ctia_pre_d cds_track_d
+ cds_clamp_d strobe_d cal_done_d out_valid_d] channel_logic
.model channel_logic d_cosim (simulation = "$ROOT/build/cosim/channel_logic.so" delay = 5n)

* bridge outputs to VDDL levels
aoutputs [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d half_d cal_d ctia_rst_d ctia_pre_d
+ cds_track_d cds_clamp_d strobe_d cal_done_d out_valid_d]
+ [trim5 trim4 trim3 trim2 trim1 trim0 half cal ctia_rst ctia_pre cds_track cds_clamp strobe cal_done out_valid]
+ output_bridge
.model output_bridge dac_bridge (out_low = 0 out_high = {vddl} out_undef = {vddl / 2} t_rise = 5n t_fall = 5n)

* load logic outputs
cload5 trim5 0 10f
cload4 trim4 0 10f
cload3 trim3 0 10f
cload2 trim2 0 10f
cload1 trim1 0 10f
cload0 trim0 0 10f
cloadh half 0 10f
cloadc cal 0 10f
cloadr ctia_rst 0 10f
cloadp ctia_pre 0 10f
cloadt cds_track 0 10f
cloadl cds_clamp 0 10f
cloads strobe 0 10f
cloadd cal_done 0 10f
cloadv out_valid 0 10f

.control
set num_threads=1
save vddl clk rst_n cmp trim5 trim4 trim3 trim2 trim1 trim0 half cal strobe cal_done out_valid ctia_pre
tran 20n 1250u
* scale logic to 0..1
let done_level = v(cal_done) / v(vddl)
let strobe_level = v(strobe) / v(vddl)
let pre_level = v(ctia_pre) / v(vddl)
let valid_level = v(out_valid) / v(vddl)
let code_level = (32 * v(trim5) + 16 * v(trim4) + 8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / v(vddl)
let half_level = v(half) / v(vddl)
let cal_level = v(cal) / v(vddl)
meas tran done_at when done_level = 0.5 rise = 1
meas tran strobe_at when strobe_level = 0.5 rise = 6
meas tran frame_at when pre_level = 0.5 rise = 1
meas tran valid_at when valid_level = 0.5 rise = 1
meas tran code find code_level at = 400u
meas tran half_after find half_level at = 400u
meas tran cal_after find cal_level at = 400u
* report figures
let wanted = floor(32 - 1m / 90u + 0.5)
let error = abs(code - wanted)
let residual = abs(1m + (code - 32) * 90u) * 1e6
let done_us = done_at * 1e6
let strobe_us = strobe_at * 1e6
let frame_us = frame_at * 1e6
let valid_us = valid_at * 1e6
echo "cal_done_us = $&done_us"
echo "sixth_strobe_us = $&strobe_us"
echo "first_frame_us = $&frame_us"
echo "first_valid_us = $&valid_us"
echo "trim_code = $&code"
echo "code_error = $&error"
echo "residual_uv = $&residual"
echo "half_after = $&half_after"
echo "cal_after = $&cal_after"
.endc
.end
