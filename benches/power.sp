Channel power
* Both supplies and the logic lines over 100 us of dark frame, at the middle
* code: 22.5 us of reset with the CTIA precharged, then 77.5 us of
* integration. The reset weighs more here than in a whole frame, which makes
* the figure a little high, never low. The logic's own cells are not in the
* figure, since the logic runs as RTL.

.include $ROOT/spice/channel_core.spice
.include $ROOT/benches/frame/circuit.sp

* Hold the middle code
vb0 b0_src 0 0
vb1 b1_src 0 0
vb2 b2_src 0 0
vb3 b3_src 0 0
vb4 b4_src 0 0
vb5 b5_src 0 pwl(0 0 10u {vddl})

* Keep the truncation error tolerance tight: at the default of 7 the step
* grows across switch edges and the run stops with a step too small at vref.
.option method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
save i(vsupply) i(vlogic) i(vclk) i(vb5) i(vrst) i(vpre) i(vtrack) i(vclamp) v(vdd) v(vddl)
save v(clk_src) v(b5_src) v(rst_src) v(pre_src) v(track_src) v(clamp_src)
tran 20n 140u 0 100n
let analog = -v(vdd) * i(vsupply)
let logic = -v(vddl) * i(vlogic)
let lines = -v(clk_src) * i(vclk) - v(b5_src) * i(vb5) - v(rst_src) * i(vrst) - v(pre_src) * i(vpre)
let lines = lines - v(track_src) * i(vtrack) - v(clamp_src) * i(vclamp)
meas tran analog_w avg analog from=40u to=140u
meas tran logic_w avg logic from=40u to=140u
meas tran lines_w avg lines from=40u to=140u
let total_mw = (analog_w + logic_w + lines_w) * 1e3
print total_mw
.endc
.end
