* clkgen: chopper flip delay after each clk edge, its skew, phase non-overlap and edges
* The buffer's phases are timed the same way, and stagger is the least time from the CTIA's
* flip to the buffer's.
* clk is a 40 kHz VDDL square through 500 ohm with 10 ns edges. The phase lines drive the real
* choppers: the CTIA (in reset, following vref), the buffer (a unity follower of 1.1 V) and the
* LPF (sampling the CTIA output), biased by bias_gen, plus 50 fF of wiring on each line. The
* CTIA's control lines come from bench sources through 500 ohm. The supplies ramp from zero
* over 2 us, before the first clk edge. Supply ripple left out: the
* delay comes from RC edges and squaring inverters, and the ripple moves it by a few ns only.
* delay: clk edge (VDDL/2) to the outgoing phase (or its complement) crossing VDD/2.
* flip: clk edge to the incoming pair both past VDD/2. skew: the larger difference of the
* delays or of the flips after the rising and the falling edge.
* non-overlap: the outgoing pair (ph, ph_b) both off before the incoming pair starts to turn on.
* edge: the slowest 10 to 90% transition of the four lines at both flips.
* ramp the supplies from zero, so the loads need no operating point
vdd vdd 0 pwl(0 0 2u {vdd})
vddl vddl 0 pwl(0 0 2u {vddl})
vclk clks 0 pulse(0 {vddl} 2.5u 10n 10n 12.49u 25u)
rclk clks clk 500
* clkgen's own supply current through vdut
vdut vdd vdd_clk 0
xdut clk ph1 ph1_b ph2 ph2_b bph1 bph1_b bph2 bph2_b vdd_clk vddl 0 clkgen

* bias the loads; the comparator and DAC outputs sink from vdd
xbias vdd 0 ib_ctia ib_buf ib_dac ib_cmp ib_lpf bias_gen
rdac vdd ib_dac 10k
rcmp vdd ib_cmp 10k
* 1.1 V through 1 kohm for the inputs
vin vin 0 1.1
rin1 vin bin 1k
rin2 vin cdet 1k
rin3 vin cref 1k
* buffer as a unity follower
xbuf bin bout bout trimp trimn ib_buf bph1 bph1_b bph2 bph2_b vdd 0 buffer
* CTIA in reset: rst and pre high
rrs vdd rst 500
rrsb 0 rst_b 500
rpr vdd pre 500
xctia cdet cref cout cp ib_ctia ph1 ph1_b ph2 ph2_b rst rst_b vdd 0 ctia
xctia_control cp cout cref rst pre vdd 0 ctia_control
* LPF on the CTIA output, cal, pre and clamp low
rcal 0 cal 500
rcalb vdd cal_b 500
rlpfpre 0 lpf_pre 500
rlpfpreb vdd lpf_pre_b 500
rclamp 0 clamp 500
xlpf cout lout ph1 ph1_b ph2 ph2_b cal cal_b lpf_pre lpf_pre_b clamp ib_lpf vdd 0 lpf
* wire load estimate
cw1 ph1 0 50f
* wire load estimate
cw2 ph1_b 0 50f
* wire load estimate
cw3 ph2 0 50f
* wire load estimate
cw4 ph2_b 0 50f
* wire load estimate
cw5 bph1 0 50f
* wire load estimate
cw6 bph1_b 0 50f
* wire load estimate
cw7 bph2 0 50f
* wire load estimate
cw8 bph2_b 0 50f
.option method=gear reltol=1e-4
.control
set num_threads=1
save clk ph1 ph1_b ph2 ph2_b bph1 bph1_b bph2 bph2_b vdd vddl i(vdut) i(vddl)
tran 1n 45u 0 2n uic
let top = length(vdd) - 1
let hv = v(vdd)[top]/2
let lo = v(vdd)[top]*0.1
let hi = v(vdd)[top]*0.9
let hl = v(vddl)[top]/2
* rising clk edge at 27.5 us: ph2 pair goes off, ph1 pair comes on
meas tran t_cr when v(clk)=hl rise=2
meas tran t_2f when v(ph2)=hv fall=1 from=26u
meas tran t_2br when v(ph2_b)=hv rise=1 from=26u
meas tran t_1r when v(ph1)=hv rise=1 from=26u
meas tran t_1bf when v(ph1_b)=hv fall=1 from=26u
* falling clk edge at 40 us: ph1 pair goes off, ph2 pair comes on
meas tran t_cf when v(clk)=hl fall=2
meas tran t_1f when v(ph1)=hv fall=1 from=38u
meas tran t_1br when v(ph1_b)=hv rise=1 from=38u
meas tran t_2r when v(ph2)=hv rise=1 from=38u
meas tran t_2bf when v(ph2_b)=hv fall=1 from=38u
* 10 to 90% edges at both flips
meas tran e_1r trig v(ph1) val=lo rise=1 from=26u targ v(ph1) val=hi rise=1 from=26u
meas tran e_1bf trig v(ph1_b) val=hi fall=1 from=26u targ v(ph1_b) val=lo fall=1 from=26u
meas tran e_2f trig v(ph2) val=hi fall=1 from=26u targ v(ph2) val=lo fall=1 from=26u
meas tran e_2br trig v(ph2_b) val=lo rise=1 from=26u targ v(ph2_b) val=hi rise=1 from=26u
meas tran e_1f trig v(ph1) val=hi fall=1 from=38u targ v(ph1) val=lo fall=1 from=38u
meas tran e_1br trig v(ph1_b) val=lo rise=1 from=38u targ v(ph1_b) val=hi rise=1 from=38u
meas tran e_2r trig v(ph2) val=lo rise=1 from=38u targ v(ph2) val=hi rise=1 from=38u
meas tran e_2bf trig v(ph2_b) val=hi fall=1 from=38u targ v(ph2_b) val=lo fall=1 from=38u
* buffer phases after both edges
meas tran t_b2f when v(bph2)=hv fall=1 from=26u
meas tran t_b2br when v(bph2_b)=hv rise=1 from=26u
meas tran t_b1r when v(bph1)=hv rise=1 from=26u
meas tran t_b1bf when v(bph1_b)=hv fall=1 from=26u
meas tran t_b1f when v(bph1)=hv fall=1 from=38u
meas tran t_b1br when v(bph1_b)=hv rise=1 from=38u
meas tran t_b2r when v(bph2)=hv rise=1 from=38u
meas tran t_b2bf when v(bph2_b)=hv fall=1 from=38u
meas tran i_vdd avg i(vdut) from=2.5u to=27.5u
meas tran i_vddl avg i(vddl) from=2.5u to=27.5u
let d_r = (((t_2f + t_2br - abs(t_2f - t_2br))/2) - t_cr) * 1e9
let d_f = (((t_1f + t_1br - abs(t_1f - t_1br))/2) - t_cf) * 1e9
let n_r = (((t_1r + t_1bf - abs(t_1r - t_1bf))/2) - ((t_2f + t_2br + abs(t_2f - t_2br))/2)) * 1e9
let n_f = (((t_2r + t_2bf - abs(t_2r - t_2bf))/2) - ((t_1f + t_1br + abs(t_1f - t_1br))/2)) * 1e9
let flip_r = (((t_1r + t_1bf + abs(t_1r - t_1bf))/2) - t_cr) * 1e9
let flip_f = (((t_2r + t_2bf + abs(t_2r - t_2bf))/2) - t_cf) * 1e9
let delay_ns = ((d_r + d_f - abs(d_r - d_f))/2)
let delay_max_ns = ((flip_r + flip_f + abs(flip_r - flip_f))/2)
let flip_rise_ns = flip_r
let flip_fall_ns = flip_f
let skew_d = abs(d_r - d_f)
let skew_f = abs(flip_r - flip_f)
let skew_ns = (skew_d + skew_f + abs(skew_d - skew_f))/2
let nonoverlap_ns = ((n_r + n_f - abs(n_r - n_f))/2)
let edge_ns = e_1r
let edge_ns = (edge_ns + e_1bf + abs(edge_ns - e_1bf))/2
let edge_ns = (edge_ns + e_2f + abs(edge_ns - e_2f))/2
let edge_ns = (edge_ns + e_2br + abs(edge_ns - e_2br))/2
let edge_ns = (edge_ns + e_1f + abs(edge_ns - e_1f))/2
let edge_ns = (edge_ns + e_1br + abs(edge_ns - e_1br))/2
let edge_ns = (edge_ns + e_2r + abs(edge_ns - e_2r))/2
let edge_ns = (edge_ns + e_2bf + abs(edge_ns - e_2bf))/2
let edge_ns = edge_ns * 1e9
* buffer: outgoing pair after each edge, its skew, non-overlap and stagger from the CTIA
let bd_r = (((t_b2f + t_b2br - abs(t_b2f - t_b2br))/2) - t_cr) * 1e9
let bd_f = (((t_b1f + t_b1br - abs(t_b1f - t_b1br))/2) - t_cf) * 1e9
let bn_r = (((t_b1r + t_b1bf - abs(t_b1r - t_b1bf))/2) - ((t_b2f + t_b2br + abs(t_b2f - t_b2br))/2)) * 1e9
let bn_f = (((t_b2r + t_b2bf - abs(t_b2r - t_b2bf))/2) - ((t_b1f + t_b1br + abs(t_b1f - t_b1br))/2)) * 1e9
let buffer_delay_ns = (bd_r + bd_f - abs(bd_r - bd_f))/2
let buffer_skew_ns = abs(bd_r - bd_f)
let buffer_nonoverlap_ns = (bn_r + bn_f - abs(bn_r - bn_f))/2
let st_r = bd_r - flip_r
let st_f = bd_f - flip_f
let stagger_ns = (st_r + st_f - abs(st_r - st_f))/2
let supply_ua = (abs(i_vdd) + abs(i_vddl)) * 1e6
print delay_ns delay_max_ns flip_rise_ns flip_fall_ns skew_ns nonoverlap_ns edge_ns supply_ua
print buffer_delay_ns buffer_skew_ns buffer_nonoverlap_ns stagger_ns
.endc
.end
