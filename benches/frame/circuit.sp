* Frame bench circuit
* The signal path alone up to the low-pass: bias_gen, ctia, lpf, the chopped
* buffer, trim_dac at the middle code 100000 and cal_switch in frame mode,
* wired as in spice/channel_core.spice. benches/frame/output.sp adds the CDS
* and the comparator as the load of out. The level
* shifters, clkgen and the logic are left out (startup proves them): each
* control line and its complement come from bench sources at the supply's
* level with 5 ns edges through 500 ohm, as a level shifter drives them.
* Every run starts from a 10 us supply ramp with the CTIA in reset and the CDS
* clamped, since the operating point of the core does not converge from
* scratch. The release at E1 opens both, and E33 = E1 + 800 us ends the frame
* with the CDS holding out.
* The photocurrent source takes its waveform from the parameters of run.sp.
* The chopper phases come from benches/frame/bench_phases.sp, or from clkgen.
.param release=37.5u ripple_delay=12.5u ripple_period=1u ripple_sign=1

* Ramp the supplies, ripple locked to clk
* ripple_sign -1 turns the square over with its edges at the same instants.
vsupply vdd_ramp 0 pwl(0 0 10u {vdd})
vripple vdd vdd_ramp pulse({-0.025 * ripple_sign} {0.025 * ripple_sign} {ripple_delay} 10n 10n
+ {ripple_period / 2 - 10n} {ripple_period})
vlogic vddl 0 pwl(0 0 10u {vddl})

* Feed vref through its source impedance
vrefsrc vref_src 0 pwl(0 0 10u 1.1)
rref vref_src vref 1k

* Drive the frame controls
* High lines follow the supply ramp. rst, pre and clamp fall at E1 and track
* falls at E33. Each frame of 825 us then repeats: track low for the first
* half of the reset period (out holds), clamp high for the second half, rst
* and pre high for the whole period. A one-frame run ends in the first hold.
.param e1={release} e33={release + 800u} clamp_on={release + 812.5u} next={release + 825u}
vrst rst_src 0 pwl(0 0 10u {vdd} {e1} {vdd} {e1 + 5n} 0 {e33} 0 {e33 + 5n} {vdd} {next} {vdd} {next + 5n} 0) r={e1 + 5n}
vrstb rstb_src 0 pwl(0 0 {e1} 0 {e1 + 5n} {vdd} {e33} {vdd} {e33 + 5n} 0 {next} 0 {next + 5n} {vdd}) r={e1 + 5n}
vpre pre_src 0 pwl(0 0 10u {vdd} {e1} {vdd} {e1 + 5n} 0 {e33} 0 {e33 + 5n} {vdd} {next} {vdd} {next + 5n} 0) r={e1 + 5n}
vpreb preb_src 0 pwl(0 0 {e1} 0 {e1 + 5n} {vdd} {e33} {vdd} {e33 + 5n} 0 {next} 0 {next + 5n} {vdd}) r={e1 + 5n}
vclamp clamp_src 0 pwl(0 0 10u {vdd} {e1} {vdd} {e1 + 5n} 0 {clamp_on} 0 {clamp_on + 5n} {vdd} {next} {vdd} {next + 5n} 0) r={e1 + 5n}
vclampb clampb_src 0 pwl(0 0 {e1} 0 {e1 + 5n} {vdd} {clamp_on} {vdd} {clamp_on + 5n} 0 {next} 0 {next + 5n} {vdd}) r={e1 + 5n}
vtrack track_src 0 pwl(0 0 10u {vdd} {e1 + 5n} {vdd} {e33} {vdd} {e33 + 5n} 0 {clamp_on} 0 {clamp_on + 5n} {vdd} {next + 5n} {vdd}) r={e1 + 5n}
vtrackb trackb_src 0 pwl(0 0 {e1 + 5n} 0 {e33} 0 {e33 + 5n} {vdd} {clamp_on} {vdd} {clamp_on + 5n} 0 {next + 5n} 0) r={e1 + 5n}
vhigh high_src 0 pwl(0 0 10u {vdd})
rrst rst_src rst 500
rrstb rstb_src rst_b 500
rpre pre_src pre 500
rpreb preb_src pre_b 500
rclamp clamp_src clamp 500
rclampb clampb_src clamp_b 500
rtrack track_src track 500
rtrackb trackb_src track_b 500

* Hold the static lines
* cal, half and strobe low; code 100000: b5 high, the other bits low.
rcal 0 cal 500
rcalb high_src cal_b 500
rhalf 0 half 500
rhalfb high_src half_b 500
rstrobe 0 strobe 500
rb5 high_src b5 500
rb5b 0 b5_b 500
rb4 0 b4 500
rb4b high_src b4_b 500
rb3 0 b3 500
rb3b high_src b3_b 500
rb2 0 b2 500
rb2b high_src b2_b 500
rb1 0 b1 500
rb1b high_src b1_b 500
rb0 0 b0 500
rb0b high_src b0_b 500

* Model the detector, its currents rising with the supply
rdet det_far det 16.7k
cdet det_far det 6.1p
idark det det_far pwl(0 0 10u {dark})

* Wire the signal path
xbias vdd 0 ib_ctia ib_buf ib_dac ib_cmp ib_lpf bias_gen
xctia det vref integrator cp ib_ctia ph1 ph1_b ph2 ph2_b rst rst_b vdd 0 ctia
xctia_control cp integrator vref rst pre vdd 0 ctia_control
xlpf integrator lpf_out ph1 ph1_b ph2 ph2_b cal cal_b pre pre_b clamp ib_lpf vdd 0 lpf
xbuf det sense force trimp trimn ib_buf bph1 bph1_b bph2 bph2_b vdd 0 buffer
xdac b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b half half_b trimp trimn vref ib_dac vdd 0 trim_dac
xcal force sense det_far det cal cal_b vdd 0 cal_switch

* Wire load estimates, as channel_core
cwref vref 0 100f
cwdet det 0 30f
cwfar det_far 0 30f
cwsense sense 0 20f
cwout integrator 0 30f

* Charge a reference capacitor over the output range
* A 14 pF cap_cmim as the kit gives it at this corner, ramped from 0.8 to
* 2.4 V over the frame, so its current gives its capacitance.
vcapref cap_top 0 pwl(0 0.8 {release} 0.8 {release + 800u} 2.4)
xcapref cap_top 0 cap_cmim w=96.6u l=96.6u
