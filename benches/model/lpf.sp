* Model bench low-pass step
* The low-pass with the frame bench's phases and the CDS tracking as its
* load, the CDS carrying the next stage's 2 pF. Its input comes from a
* bench source through 1 kohm, standing at 0.8 V through the reset period and
* stepping to 1.3 V at the release, E1 = 37.5 us, when pre and clamp fall.
* The output is read 0.5 us before the rising clk edges at 62.5, 87.5 and
* 112.5 us, when ph2 has shared the sample of the period before. The level
* is read in the reset period.
vsupply vdd 0 {vdd}

* Step the input at the release
vin in_src 0 pwl(0 0.8 37.5u 0.8 37.51u 1.3)
rin in_src in 1k

* Sink 5 uA from ib, as bias_gen's mirror
iib ib_sink 0 5u
rib_out ib_sink 0 50meg
rib ib ib_sink 1k

* Hold calibration off and release pre and clamp at E1
rcal 0 cal 500
rcalb vdd cal_b 500
vpre pre_src 0 pwl(0 {vdd} 37.5u {vdd} 37.505u 0)
vpreb preb_src 0 pwl(0 0 37.5u 0 37.505u {vdd})
vclamp clamp_src 0 pwl(0 {vdd} 37.5u {vdd} 37.505u 0)
rpre pre_src pre 500
rpreb preb_src pre_b 500
vclampb clampb_src 0 pwl(0 0 37.5u 0 37.505u {vdd})
rclamp clamp_src clamp 500
rclampb clampb_src clamp_b 500
rtrack vdd track 500
rtrackb 0 track_b 500

* Feed vref through its source impedance
vrefsrc vref_src 0 1.1
rref vref_src vref 1k

xlpf in out ph1 ph1_b ph2 ph2_b cal cal_b pre pre_b clamp ib vdd 0 lpf

* Load out with the CDS
xcds out cds_out vref track track_b clamp clamp_b ph2 ph2_b vdd 0 cds
xload cds_out 0 cap_cmim w=36.5u l=36.5u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(in) v(out)
tran 10n 115u 0 50n
meas tran level find v(out) at=35u
meas tran input find v(in) at=60u
meas tran first find v(out) at=62u
meas tran second find v(out) at=87u
meas tran third find v(out) at=112u
echo "lpf_level = $&level"
echo "lpf_input = $&input"
echo "lpf_first = $&first"
echo "lpf_second = $&second"
echo "lpf_third = $&third"
.endc
