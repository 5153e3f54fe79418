Channel start-up and calibration
* The whole channel with its logic, from a 10 us supply ramp, through the
* power-up calibration, to one chopper period of dark frames. The circuit is
* benches/startup_circuit.inc.

.param ripple_phase=0 ripple_period=1u release_at=20u
.param ripple_degrees={ripple_phase}
.param ripple_delay={0.9u + ripple_degrees / 360 * 1u}
.param ripple_length={ripple_period}
.param release_time={release_at}
* End one chopper period after cal_done for any release
.csparam stop_time={release_time + 342u}
.include $ROOT/benches/startup_circuit.inc

* Step through each regenerative flip finely. The kit's PSP runs through OSDI with no
* voltage limiting and no predictor, so a latch of clkgen or a level shifter that flips inside
* one long step sends Newton to hundreds of volts, where the cards' impact-ionization current
* turns the iterate into a NaN that no shorter step recovers from. chgtol 1e-16 C lets the
* truncation error see a latch node of a few fF begin to move (1e-14 C hides a whole supply
* swing there), and xtrtol 7 returns the tolerance of 1 that XSPICE devices set to ngspice's
* default at about the same cost. cshunt puts 1 fF from every node to ground, less than any
* node's wiring.
.option method=gear reltol=1e-4 cshunt=1e-15 chgtol=1e-16
.control
set num_threads=1
set xtrtol=7
save v(det) v(det_far) v(xchan.xcore.force) v(cal_done) v(vddl) v(out) v(xchan.integrator)
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(xchan.xcore.cmp)
save v(xchan.ctia_rst) v(xchan.strobe)
tran 20n $&stop_time 0 100n
rusage totcputime

* Time the calibration
let threshold = v(vddl)[length(time) - 1] / 2
meas tran done_at when v(cal_done)=$&threshold rise=1
let cal_done_us = done_at * 1e6 - 10
print cal_done_us

* Take the bias before trim across R_cal in step 1
* The logic's own timing gives the window: step 1 runs from the CTIA's first
* release to the first strobe, one whole chopper period, whatever the phase of
* the rst_n release.
let across_cal = v(xchan.xcore.force) - v(det)
meas tran step_start when v(xchan.ctia_rst)=$&threshold fall=1
meas tran step_end when v(xchan.strobe)=$&threshold rise=1
let step_us = (step_end - step_start) * 1e6
echo "startup: step 1 from $&step_start to $&step_end s"
let window_from = step_start + 20n
let window_to = step_end - 20n
meas tran before avg across_cal from=$&window_from to=$&window_to
let bias_before_uv = abs(before) * 1e6
* Print nothing unless the window is one period, so the row has no value
if abs(step_us - 25) lt 0.5
  print bias_before_uv
else
  echo "startup: step 1 lasts $&step_us us, not one chopper period"
end

* Average the bias over one whole chopper period of dark frames
let from_time = done_at + 2u
let to_time = from_time + 25u
let across_detector = v(det_far) - v(det)
meas tran after avg across_detector from=$&from_time to=$&to_time
let bias_uv = abs(after) * 1e6
print bias_uv

* Read the loaded code
let last = length(time) - 1
let code = 0
let weight = 1
let code = code + (v(trim0)[last] gt threshold) * 1
let code = code + (v(trim1)[last] gt threshold) * 2
let code = code + (v(trim2)[last] gt threshold) * 4
let code = code + (v(trim3)[last] gt threshold) * 8
let code = code + (v(trim4)[last] gt threshold) * 16
let code = code + (v(trim5)[last] gt threshold) * 32
echo "loaded trim code $&code"

* Keep the main waveforms for the datasheet plot
linearize across_detector v(xchan.integrator) v(out) v(cal_done)
wrdata startup_waveforms.txt across_detector v(xchan.integrator) v(out) v(cal_done)
.endc
.end
