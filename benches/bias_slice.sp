Bias before trim from a DC operating point
* The buffer, cal_switch in calibration and trim_dac at code 100000 with half
* high (the trial state of step 1), with bias_gen and level_up on every code
* line. The operating point of the slice does not converge from
* scratch at typical, so the supplies ramp in a transient with the chopper
* held still, and the DC point is read once everything has settled. det is held at 1.1 V from vref through 1 kohm, as the CTIA's
* virtual ground holds it, and det_far floats with the detector on it. The
* chopper phases come static from bench sources through 500 ohm, one state
* after the other; the average of the two states is the buffer's residual
* across R_cal, which the startup bench's bias_before_trim reads with the
* choppers running. No supply ripple at DC.
.param state=1
vsupply vdd 0 pwl(0 0 10u {vdd})
vlogic vddl 0 pwl(0 0 10u {vddl})
vrefsrc vref_src 0 pwl(0 0 10u 1.1)
rref vref_src vref 1k
rhold vref det 1k
rdet det_far det 16.7k
cdet det_far det 6.1p

* Hold the chopper state
rp1 ph1 0 {state == 1 ? 1e12 : 500}
rp1h vdd ph1 {state == 1 ? 500 : 1e12}
rp1b ph1_b 0 {state == 1 ? 500 : 1e12}
rp1bh vdd ph1_b {state == 1 ? 1e12 : 500}
rp2 ph2 0 {state == 1 ? 500 : 1e12}
rp2h vdd ph2 {state == 1 ? 1e12 : 500}
rp2b ph2_b 0 {state == 1 ? 1e12 : 500}
rp2bh vdd ph2_b {state == 1 ? 500 : 1e12}

* Set code 100000 with half high, cal high
rt0 0 t0 500
rt1 0 t1 500
rt2 0 t2 500
rt3 0 t3 500
rt4 0 t4 500
rt5 vddl t5 500
rth vddl th 500
rtc vddl tc 500
xu0 t0 b0 b0_b vddl vdd 0 level_up
xu1 t1 b1 b1_b vddl vdd 0 level_up
xu2 t2 b2 b2_b vddl vdd 0 level_up
xu3 t3 b3 b3_b vddl vdd 0 level_up
xu4 t4 b4 b4_b vddl vdd 0 level_up
xu5 t5 b5 b5_b vddl vdd 0 level_up
xuh th half half_b vddl vdd 0 level_up
xuc tc cal cal_b vddl vdd 0 level_up

* Wire the slice as channel_core does
xbias vdd 0 ib_ctia ib_buf ib_dac ib_cmp ib_lpf bias_gen
xdac b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b half half_b trimp trimn vref ib_dac vdd 0 trim_dac
xbuf det sense force trimp trimn ib_buf ph1 ph1_b ph2 ph2_b vdd 0 buffer
xcal force sense det_far det cal cal_b vdd 0 cal_switch
* load bias_gen's other outputs as their blocks do
xlc ib_ctia ib_ctia vdd vdd sg13_hv_pmos w=24u l=2u ng=2
xlm ib_cmp ib_cmp vdd vdd sg13_hv_pmos w=16u l=4u ng=2

.option method=gear reltol=1e-4
.control
set num_threads=1
foreach state 1 2
  alterparam state = $state
  reset
  tran 50n 60u 0 200n
  let across_cal = v(force) - v(det)
  meas tran across_avg avg across_cal from=55u to=60u
  meas tran across_low min across_cal from=55u to=60u
  meas tran across_high max across_cal from=55u to=60u
  let settle_uv = (across_high - across_low) * 1e6
  echo "bias_slice: state $state moves $&settle_uv uV over the last 5 us"
  let across_uv = across_avg * 1e6
  echo "bias_slice: state $state, force - det $&across_uv uV"
  set across_$state = "$&across_uv"
end
let residual_uv = (($across_1) + ($across_2)) / 2
let chopped_uv = (($across_1) - ($across_2)) / 2
print residual_uv chopped_uv
.endc
.end
