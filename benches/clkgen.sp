* clkgen: chopper flip delay after each clk edge and phase non-overlap
* clk is a 40 kHz VDDL square through 500 ohm with 10 ns edges. Each phase line carries an
* estimate of the CTIA's chopper gate load and wiring (0.2 pF). Supply ripple left out: the
* delay comes from an RC and a Schmitt trigger, and the ripple moves it by a few ns only.
* delay: clk edge (VDDL/2) to the outgoing phase (or its complement) crossing VDD/2.
* non-overlap: the outgoing pair (ph, ph_b) both off before the incoming pair starts to turn on.
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vclk clks 0 pulse(0 {vddl} 2.5u 10n 10n 12.49u 25u)
rclk clks clk 500
xdut clk ph1 ph1_b ph2 ph2_b vdd vddl 0 clkgen
* chopper gate load and wiring estimate
c1 ph1 0 0.2p
c2 ph1_b 0 0.2p
c3 ph2 0 0.2p
c4 ph2_b 0 0.2p
.option method=gear reltol=1e-4
.control
set num_threads=1
save clk ph1 ph1_b ph2 ph2_b vdd vddl i(vdd) i(vddl)
tran 1n 45u 0 2n
let hv = v(vdd)[0]/2
let hl = v(vddl)[0]/2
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
meas tran i_vdd avg i(vdd) from=2.5u to=27.5u
meas tran i_vddl avg i(vddl) from=2.5u to=27.5u
let d_r = (((t_2f + t_2br - abs(t_2f - t_2br))/2) - t_cr) * 1e9
let d_f = (((t_1f + t_1br - abs(t_1f - t_1br))/2) - t_cf) * 1e9
let n_r = (((t_1r + t_1bf - abs(t_1r - t_1bf))/2) - ((t_2f + t_2br + abs(t_2f - t_2br))/2)) * 1e9
let n_f = (((t_2r + t_2bf - abs(t_2r - t_2bf))/2) - ((t_1f + t_1br + abs(t_1f - t_1br))/2)) * 1e9
let flip_r = (((t_1r + t_1bf + abs(t_1r - t_1bf))/2) - t_cr) * 1e9
let flip_f = (((t_2r + t_2bf + abs(t_2r - t_2bf))/2) - t_cf) * 1e9
let delay_ns = ((d_r + d_f - abs(d_r - d_f))/2)
let delay_max_ns = ((flip_r + flip_f + abs(flip_r - flip_f))/2)
let nonoverlap_ns = ((n_r + n_f - abs(n_r - n_f))/2)
let supply_ua = (abs(i_vdd) + abs(i_vddl)) * 1e6
print delay_ns delay_max_ns nonoverlap_ns supply_ua
.endc
.end
