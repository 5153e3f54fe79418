CTIA ramp against a reference capacitor
* The CTIA alone, ctia with ctia_control, integrates 10 nA for 32 chopper
* periods (800 us) after 37.5 us of reset. The ramp of out runs from a
* 5 us average in ph1 of the second period after the release to the same
* window 32 periods later, so the chopper state and the locked ripple cancel.
* The same deck charges a 14 pF cap_cmim reference over the same 800 us, and
* gain_error_pct compares the ramp with Q / Cref, where Q is the charge
* that the detector delivers to det over the ramp, read by a 0 V ammeter.
* det_offset_uv and detector_na print the CTIA's offset at det and the
* current that reaches it.
* The measures in .control take the same times as numbers: release 37.5 us,
* ramp windows from 63.5 and 863.5 us, 10 nA over 800 us.
.param release=37.5u start=63.5u finish=863.5u

* Hold the supply, ripple locked to clk
vsupply vdd_dc 0 {vdd}
vripple vdd vdd_dc pulse(-0.025 0.025 12.5u 10n 10n 490n 1u)

* Feed vref through its source impedance
vrefsrc vref_src 0 1.1
rref vref_src vref 1k

* Sink 5 uA from ib, as bias_gen's mirror
* 50 Mohm stands for the mirror's output resistance, 1 kohm for the route.
iib ib_sink 0 5u
rib_out ib_sink 0 50meg
rib ib ib_sink 1k

* Drive the chopper phases
* As benches/frame/bench_phases.sp: clk would rise at 12.5 us and every 25 us
* after, ph1 is high (straight) while clk is high, and each pair turns off
* 20 ns before a flip 300 ns after the edge and on 20 ns after it.
vph1 ph1_src 0 pulse(0 {vdd} 12.82u 10n 10n 12.45u 25u)
vph1b ph1b_src 0 pulse({vdd} 0 12.82u 10n 10n 12.45u 25u)
vph2 ph2_src 0 pulse({vdd} 0 12.78u 10n 10n 12.53u 25u)
vph2b ph2b_src 0 pulse(0 {vdd} 12.78u 10n 10n 12.53u 25u)
rph1 ph1_src ph1 500
rph1b ph1b_src ph1_b 500
rph2 ph2_src ph2 500
rph2b ph2b_src ph2_b 500

* Reset and precharge until the release
* The release falls on the rising clk edge at 37.5 us, as the frame bench's E1.
vrst rst_src 0 pulse({vdd} 0 {release} 5n 5n 1 2)
vrstb rstb_src 0 pulse(0 {vdd} {release} 5n 5n 1 2)
vpre pre_src 0 pulse({vdd} 0 {release} 5n 5n 1 2)
vpreb preb_src 0 pulse(0 {vdd} {release} 5n 5n 1 2)
rrst rst_src rst 500
rrstb rstb_src rst_b 500
rpre pre_src pre 500
rpreb preb_src pre_b 500

* Feed the photocurrent
* The CTIA alone holds det only to its own offset, 25 to 75 uV at the extreme
* corners, which the buffer and the trim cancel in the channel. Across the
* detector's 16.7 kohm that offset would add up to 4.5 nA, so here the 10 nA
* comes through the detector's 6.1 pF and a 1 Gohm source resistance, which
* turns 75 uV into 0.075 pA.
rsource det_far det_side 1g
cdet det_far det_side 6.1p
iphoto det_side det_far 10n
rfar det_far vref 10
* Read the current into det
vsense det_side det 0

* Integrate
xctia det vref out cp ib ph1 ph1_b ph2 ph2_b rst rst_b vdd 0 ctia
xctia_control cp out vref rst pre vdd 0 ctia_control

* Load out with the LPF's sampling path
* As spice/lpf.spice: 100 kohm, the gates that open it in the reset, the ph1
* gates and the 10 pF sampling capacitor.
xload_r out slowed 0 rppd w=0.5u l=192u
xload_gn slowed pre_b gated 0 sg13_hv_nmos w=2u l=0.5u
xload_gp slowed pre gated vdd sg13_hv_pmos w=6u l=0.5u
xload_sn gated ph1 sample 0 sg13_hv_nmos w=2u l=0.5u
xload_sp gated ph1_b sample vdd sg13_hv_pmos w=6u l=0.5u
xload_c sample 0 cap_cmim w=81.6u l=81.6u
* Start the sampling capacitor at the LPF's reset level
* Left floating in the reset, the operating point fails, and the capacitor
* pulls out down by 0.15 V at the release.
.ic v(sample)=0.8 v(gated)=0.8

* Charge the reference capacitor
* A 14 pF cap_cmim as the kit gives it at this corner, ramped by 1.6 V over
* the same 800 us, so its current gives its capacitance.
vcapref cap_top 0 pwl(0 0.8 {start} 0.8 {finish} 2.4)
xcapref cap_top 0 cap_cmim w=96.6u l=96.6u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(det) v(det_far) i(vcapref) i(vsense)
tran 20n 869u 0 100n
rusage totcputime

* Mark each measure, since a failed one keeps its old value
let ramp_start = 1e99
let ramp_end = 1e99
let cap_current = 1e99
let det_offset = 1e99
let detector_current = 1e99
meas tran ramp_start avg v(out) from=63.5u to=68.5u
meas tran ramp_end avg v(out) from=863.5u to=868.5u
meas tran cap_current avg i(vcapref) from=64u to=863u
meas tran detector_current avg i(vsense) from=66u to=866u
let across_detector = v(det) - v(det_far)
meas tran det_offset avg across_detector from=63.5u to=863.5u
let missing = (ramp_start ge 1e98) + (ramp_end ge 1e98) + (cap_current ge 1e98) + (det_offset ge 1e98) + (detector_current ge 1e98)
echo "measures_missing = $&missing"

* Compare the ramp with I * T / Cref
if missing eq 0
  let cref = abs(cap_current) * 800u / 1.6
  let ramp = ramp_end - ramp_start
  let ideal = abs(detector_current) * 800u / cref
  let detector_na = abs(detector_current) * 1e9
  let gain_error = abs(ramp / ideal - 1) * 100
  let ramp_mv = ramp * 1e3
  let cref_pf = cref * 1e12
  let det_offset_uv = abs(det_offset) * 1e6
  echo "ramp_mv = $&ramp_mv"
  echo "cref_pf = $&cref_pf"
  echo "det_offset_uv = $&det_offset_uv"
  echo "detector_na = $&detector_na"
  echo "gain_error_pct = $&gain_error"
else
  echo "ctia_ramp: a measure failed, no gain error"
end
.endc
.end
