Channel power
* Both supplies and the logic lines over 100 us of dark frame, at the middle
* code: 22.5 us of reset with the CTIA precharged, then 77.5 us of
* integration. The reset weighs more here than in a whole frame, which makes
* the figure a little high, never low. The logic's own cells are not in the
* figure, since the logic runs as RTL.

.include $ROOT/spice/channel_core.spice
.param iphoto=0 ripple_delay=12.5u release=62.5u

* Ramp the supplies, ripple locked to clk
vsupply vdd_ramp 0 pwl(0 0 10u {vdd})
vripple vdd vdd_ramp pulse(-0.025 0.025 {ripple_delay} 10n 10n 490n 1u)
vlogic vddl 0 pwl(0 0 10u {vddl})

* Feed vref and clk through their source impedances
vrefsrc vref_src 0 pwl(0 0 10u 1.1)
rref vref_src vref 1k
vclk clk_src 0 pulse(0 {vddl} 12.5u 5n 5n 12.495u 25u)
rclk clk_src clk 500

* Drive the frame controls
* The controls hold their levels from the start, as the logic's outputs do
* while the supplies ramp.
vhalf half_src 0 0
vcal cal_src 0 0
vrst rst_src 0 pwl(0 {vddl} {release} {vddl} {release + 5n} 0)
vpre pre_src 0 pwl(0 {vddl} {release} {vddl} {release + 5n} 0)
vtrack track_src 0 pwl(0 {vddl} {release + 800u} {vddl} {release + 800.005u} 0)
vclamp clamp_src 0 pwl(0 {vddl} {release} {vddl} {release + 5n} 0)
vstrobe strobe_src 0 0
rhalf half_src half 500
rcal cal_src cal 500
rrst rst_src ctia_rst 500
rpre pre_src ctia_pre 500
rtrack track_src cds_track 500
rclamp clamp_src cds_clamp 500
rstrobe strobe_src strobe 500
rb0 b0_src trim0 500
rb1 b1_src trim1 500
rb2 b2_src trim2 500
rb3 b3_src trim3 500
rb4 b4_src trim4 500
rb5 b5_src trim5 500

* Model the detector, its currents rising with the supply
rdet det_far det 16.7k
cdet det_far det 6.1p
idark det det_far pwl(0 0 10u 0.76n)
iphoto det det_far pwl(0 0 10u {iphoto})

* Load the outputs with the next stages
xload out 0 cap_cmim w=36.5u l=36.5u
ccmp cmp 0 10f

XCHAN det det_far vref out integrator clk cmp trim0 trim1 trim2 trim3 trim4 trim5 half cal
+ ctia_rst ctia_pre cds_track cds_clamp strobe vdd vddl 0 channel_core


* Hold the middle code
vb0 b0_src 0 0
vb1 b1_src 0 0
vb2 b2_src 0 0
vb3 b3_src 0 0
vb4 b4_src 0 0
vb5 b5_src 0 pwl(0 0 10u {vddl})

* Keep the truncation error tolerance tight: at the default of 7 the step
* grows across switch edges and the run stops with a step too small at vref.
* Set chgtol=1e-16, as every transient deck whose phases come from clkgen.
* Without it this deck stops at 4.06 us of the supply ramp with a step too
* small: impact ionization in the level shifters' PMOS turns a Newton
* excursion into a NaN.
.option method=gear reltol=1e-4 trtol=1 chgtol=1e-16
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
