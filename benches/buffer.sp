* buffer bench: average offset of the chopped buffer in frame mode, choppers running
* Real blocks: clkgen makes the phases from clk (40 kHz, 1.2 V through 500 ohm, 10 ns edges);
* bias_gen biases the buffer, the CTIA and the trim DAC, its comparator output sinks from vdd
* through 10 kohm; trim_dac at code 100000 with half low, each line through level_up from vddl or
* ground through 500 ohm; cal_switch in frame mode (cal low through level_up). The buffer follows
* det and forces det_far through S_far, sensing det_far. Detector 16.7 kohm || 6.1 pF with
* 0.76 nA dark current. The CTIA holds det at vref (1.1 V through 1 kohm) as in a frame, chopped
* on its own phases, its output loaded by the LPF sampling cap (10 pF cap_cmim). It is in reset
* and precharge until 40 us (rst and pre from bench sources through 500 ohm), then integrates.
* A 50 mV, 1 MHz square ripple locked to clk rides on vdd (ripple_mv, ripple_phase in degrees).
* The supplies ramp from zero, so the run needs no operating point; the bias settles in 10 us.
* Figures, over the four whole clock periods from 52.5 to 152.5 us (rising edge to rising edge,
* so each chopper state holds for equal times whatever the flip delay):
* systematic_uv  |average of V(force) - V(det)|, the buffer's average offset; without mismatch
*                its systematic part, with --samples the untrimmed average offset of each seed
* bias_uv        |average of V(det_far) - V(det)|, the detector's bias
* chop_uv        half the difference of V(force) - V(det) between the last ph1 and ph2 halves,
*                away from the flips: the chopped first-stage offset in operation
* det_ripple_uv  peak to peak of V(det) over the window: the spikes at the flips and at the
*                supply ripple's edges, which couple through the PMOS wells at vdd
* det_step_uv    the step of V(det) between the last ph1 and ph2 halves, away from the flips:
*                the chopping ripple at det, which carries the CTIA's chopped offset too
* buffer_ua      the buffer's average supply current
.param ripple_mv=50
.param ripple_phase=0
.param ripple_delay={0.5u + ripple_phase / 360 * 1u}

* supplies ramp from zero over 2 us, before the first clk edge; ripple on vdd
vsupply vdd_dc 0 pwl(0 0 2u {vdd})
vripple vdd vdd_dc pulse({-ripple_mv / 2000} {ripple_mv / 2000} {ripple_delay} 10n 10n 490n 1u)
vlogic vddl 0 pwl(0 0 2u {vddl})
* clk on VDDL through 500 ohm; rising edges at 2.5 us + k x 25 us
vclk clks 0 pulse(0 {vddl} 2.5u 10n 10n 12.49u 25u)
rclk clks clk 500
xclock clk ph1 ph1_b ph2 ph2_b bph1 bph1_b bph2 bph2_b vdd vddl 0 clkgen

* bias every block; the comparator output sinks from vdd
xbias vdd 0 ib_ctia ib_buf ib_dac ib_cmp ib_lpf bias_gen
rcmp vdd ib_cmp 10k

* set code 100000, half low, cal low
rt0 0 t0 500
rt1 0 t1 500
rt2 0 t2 500
rt3 0 t3 500
rt4 0 t4 500
rt5 vddl t5 500
rth 0 th 500
rtc 0 tc 500
xu0 t0 b0 b0_b vddl vdd 0 level_up
xu1 t1 b1 b1_b vddl vdd 0 level_up
xu2 t2 b2 b2_b vddl vdd 0 level_up
xu3 t3 b3 b3_b vddl vdd 0 level_up
xu4 t4 b4 b4_b vddl vdd 0 level_up
xu5 t5 b5 b5_b vddl vdd 0 level_up
xuh th half half_b vddl vdd 0 level_up
xuc tc cal cal_b vddl vdd 0 level_up
* chip vref through 1 kohm
vrefsrc vrs 0 1.1
rref vrs vref 1k
xdac b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b half half_b trimp trimn vref ib_dac vdd 0 trim_dac

* follow det onto det_far; the buffer's supply through vbuf
vbuf vdd vdd_buf 0
xbuf det sense force trimp trimn ib_buf bph1 bph1_b bph2 bph2_b vdd_buf 0 buffer
xcal force sense det_far det cal cal_b vdd 0 cal_switch
* detector
rdet det_far det 16.7k
cdet det_far det 6.1p
idark det det_far 0.76n
* hold det at vref: CTIA in reset and precharge until 40 us, then integrating
vrst rsts 0 pwl(0 {vdd} 40u {vdd} 40.01u 0)
vrstb rstbs 0 pwl(0 0 40u 0 40.01u {vdd})
rrst rsts rst 500
rrstb rstbs rst_b 500
rpre rsts pre 500
xctia det vref integrator cp ib_ctia ph1 ph1_b ph2 ph2_b rst rst_b vdd 0 ctia
xctia_control cp integrator vref rst pre vdd 0 ctia_control
* LPF sampling cap on the CTIA output
xload integrator 0 cap_cmim w=81.6u l=81.6u
* wire load estimate, as channel_core
cwdet det 0 30f
* wire load estimate
cwout integrator 0 30f
* wire load estimate
cwfar det_far 0 30f
* wire load estimate
cwsense sense 0 20f

* reltol 1e-4 holds systematic_uv within 1 uV of a run at 1e-5 with vntol 10 nV.
* Set chgtol=1e-16, as every transient deck whose phases come from clkgen. Without it
* this deck stops at 1.25 us of the supply ramp with a step too small at clkgen's ra.
.option method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
save v(force) v(det) v(det_far) v(clk) v(integrator) i(vbuf)
tran 2n 152.6u 0 5n uic
rusage all
let diff = v(force) - v(det)
let bias = v(det_far) - v(det)
let buf_i = i(vbuf)
meas tran avg_diff avg diff from=52.5u to=152.5u
meas tran avg_bias avg bias from=52.5u to=152.5u
meas tran avg_ph1 avg diff from=130u to=140u
meas tran avg_ph2 avg diff from=142.5u to=152.5u
meas tran det_pp pp v(det) from=52.5u to=152.5u
* measure det about 1.1 V: meas keeps seven digits
let det_dev = v(det) - 1.1
meas tran det_ph1 avg det_dev from=130u to=140u
meas tran det_ph2 avg det_dev from=142.5u to=152.5u
meas tran i_buf avg buf_i from=52.5u to=152.5u
meas tran out_start find v(integrator) at=52.5u
meas tran out_end find v(integrator) at=152.5u
* check the clock ran: four rising edges in the window
meas tran t_edge5 when v(clk)=0.6 rise=5
meas tran t_edge7 when v(clk)=0.6 rise=7
let clock_ok = (abs(t_edge5 - 102.5u) lt 0.1u) & (abs(t_edge7 - 152.5u) lt 0.1u)
echo "clock_ok = $&clock_ok"
* check the CTIA integrates within its range
let ctia_ok = (out_start gt 0.4) & (out_start lt 2.5) & (out_end gt 0.4) & (out_end lt 2.5)
echo "ctia_ok = $&ctia_ok"
if (clock_ok gt 0) & (ctia_ok gt 0)
  let systematic_uv = abs(avg_diff) * 1e6
  let average_signed_uv = avg_diff * 1e6
  let bias_uv = abs(avg_bias) * 1e6
  let chop_uv = abs(avg_ph1 - avg_ph2) / 2 * 1e6
  let det_ripple_uv = det_pp * 1e6
  let buffer_ua = i_buf * 1e6
  let det_step_uv = abs(det_ph1 - det_ph2) * 1e6
  print systematic_uv average_signed_uv bias_uv chop_uv det_ripple_uv det_step_uv buffer_ua
end
.endc
.end
