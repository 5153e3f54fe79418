CDS gain with its load
* The CDS alone: its input from a bench source through 1 kohm, track high,
* the clamp released at 10 us, then the input steps up by 0.5 V over 1 us at
* 20 us. out carries the next stage's 2 pF (cap_cmim) and the comparator's
* input, which cal selects as in calibration, the lowest gain. Gain is the
* change of out over the change of the input.
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vrefsrc vref_src 0 1.1
rref vref_src vref 1k
vin in_src 0 pwl(0 0.9 20u 0.9 21u 1.4)
rin in_src in 1k
vclamp clamp_src 0 pwl(0 {vdd} 10u {vdd} 10.005u 0)
vclampb clampb_src 0 pwl(0 0 10u 0 10.005u {vdd})
rclamp clamp_src clamp 500
rclampb clampb_src clamp_b 500
rtrack vdd track 500
rtrackb 0 track_b 500
xbias vdd 0 ib_ctia ib_buf ib_dac ib_cmp ib_lpf bias_gen
rph2 vdd ph2 500
rph2b 0 ph2_b 500
xdut in out vref track track_b clamp clamp_b ph2 ph2_b vdd 0 cds
xload out 0 cap_cmim w=36.5u l=36.5u
rstrobe 0 strobe 500
rcal vdd cal 500
rcalb 0 cal_b 500
xcmp out vref strobe cmp ib_cmp cal cal_b vdd vddl 0 comparator
ccmp cmp 0 10f
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(in) v(out)
tran 10n 40u 0 50n
meas tran in_before avg v(in) from=15u to=19u
meas tran in_after avg v(in) from=35u to=39u
meas tran out_before avg v(out) from=15u to=19u
meas tran out_after avg v(out) from=35u to=39u
let cds_gain = (out_after - out_before) / (in_after - in_before)
print cds_gain
.endc
.end
