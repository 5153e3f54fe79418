* CTIA block: one precharged frame of 800 us with 20.76 nA leaving det
* vref 1.1 V through 1 kohm; chopper phases from clkgen on a 40 kHz VDDL clock through 500 ohm.
* Detector: 6.1 pF || 16.7 kohm to det_far, through 1 kohm. Until the real buffer exists
* (the lead swaps it in) det_far is driven by a bench-only follower of det (trk = 1). With
* det_far held at vref (trk = 0) the ramp's tracking error at det, about C_out*slope/gm
* = 0.2 to 0.4 mV, leaks through 16.7 kohm and costs some 40% of the signal. 20 nA photocurrent + 0.76 nA dark current leave det.
* rst and pre (3.3 V, through 500 ohm, 10 ns edges) are high from the start and fall at the
* rising clk edge E1 = 30 us; integration runs to E1 + 800 us. Bias: a 5 uA bench sink until
* spice/bias_gen.spice exists. Supply ripple left out: this bench checks the integrating function.
* Samples fall on rising clk edges (same chopper phase, before the flip): start_v at E1 + 25 us,
* end_v at E1 + 800 us. gain_error_pct compares the slope with I/Cint, Cint from a separate
* 14 pF cap_cmim charged by the same current in this deck. linearity_pct is the largest
* deviation of the 32 edge samples from their least-squares line, in % of the swing.
.param iph=20.76n trk=1

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vrs vrs 0 1.1
rvref vrs vref 1k
* vref line wiring and decoupling estimate (the run stalls at the chopper flips without it)
cvref vref 0 2p
* bench current sink until bias_gen exists
ib ib 0 5u

* ---------------- clock and phases ----------------
vclk clks 0 pulse(0 {vddl} 5u 10n 10n 12.49u 25u)
rclk clks clk 500
xclk clk ph1 ph1_b ph2 ph2_b vdd vddl 0 clkgen
* start the clock generator's latches in the clk-low state (operating-point aid)
.nodeset v(ph1)=0 v(ph1_b)={vdd} v(ph2)={vdd} v(ph2_b)=0 v(xclk.a)=0 v(xclk.b)={vdd}
+ v(xclk.ls)=0 v(xclk.lsb)={vdd} v(xclk.sd)=0 v(xclk.sdb)={vdd}

* ---------------- reset and precharge, released at E1 = 30 us ----------------
vrst rsts 0 pwl(0 {vdd} 30u {vdd} 30.01u 0)
vrstb rstbs 0 pwl(0 0 30u 0 30.01u {vdd})
rrst rsts rst 500
rrstb rstbs rst_b 500
vpre pres 0 pwl(0 {vdd} 30u {vdd} 30.01u 0)
vpreb prebs 0 pwl(0 0 30u 0 30.01u {vdd})
rpre pres pre 500
rpreb prebs pre_b 500

* ---------------- CTIA and its loads ----------------
xdut det vref out ib ph1 ph1_b ph2 ph2_b rst rst_b pre pre_b vdd 0 ctia
* output load: LPF and CDS caps through switches
xcl out 0 cap_cmim w=115.5u l=115.5u
* detector model
cdet det 0 6.1p
rdet det dfar 16.7k
* det_far: trk 1 drives it by a bench-only follower of det (stand-in for the buffer);
* trk 0 holds it at the vref port. Both through 1 kohm.
edf dfx ndf det 0 {trk}
edf2 ndf 0 vref 0 {1-trk}
rdf dfar dfx 1k
* buffer PMOS input gate on det (estimate)
cbuf det 0 0.3p
* photocurrent and dark current leaving det
iph det 0 {iph}

* ---------------- Cint reference: 14 pF cap_cmim, same current ----------------
xcref cm 0 cap_cmim w=96.6u l=96.6u
rcref cm 0 1e13
icref 0 cm pwl(0 0 30u 0 30.01u {iph})

* max step 10 ns: larger steps stall at the chopper flips (timestep too small)
* Known problem: this run still stalls ("timestep too small", node vref) at a chopper flip
* somewhere between 30 and 405 us, at every corner tried. Open.
.option method=gear reltol=1e-4
.control
set num_threads=1
save out det vref cm i(vdd)
tran 10n 832u 0 10n
let iphv = 20.76n
meas tran start_v find v(out) at=55u
meas tran end_v find v(out) at=830u
meas tran c1 find v(cm) at=55u
meas tran c2 find v(cm) at=830u
meas tran idd avg i(vdd) from=40u to=830u
let cint_pf = iphv * 775u / (c2 - c1) * 1e12
let slope = (end_v - start_v) / 775u
let ideal = iphv / (cint_pf * 1e-12)
let gain_error_pct = abs(slope / ideal - 1) * 100
* edge samples at E1 + k*25 us, k = 1..32
let ts = vector(32)
let vs = vector(32)
let k = 0
while k lt 32
  let tk = 55u + k * 25u
  set tks = "$&tk"
  meas tran vk find v(out) at=$tks
  let ts[k] = tk
  let vs[k] = vk
  let k = k + 1
end
let n = 32
let mt = mean(ts)
let mv = mean(vs)
let b = mean((ts - mt) * (vs - mv)) / mean((ts - mt) * (ts - mt))
let a = mv - b * mt
let dev = abs(vs - (a + b * ts))
let swing = abs(vs[31] - vs[0])
let linearity_pct = maximum(dev) / swing * 100
let supply_ua = abs(idd) * 1e6
print start_v end_v cint_pf gain_error_pct linearity_pct supply_ua
.endc
.end
