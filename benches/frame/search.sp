* Frame bench trim search
* Hold the CTIA in reset and step the trim code through every value, 6.25 us
* a code from 50 us on, and print the bias over one ripple period late in each
* step. Steps of half a clk half-period keep the chopper flips, which fall
* 0.3 us after each clk edge, out of every measuring window.
* Keep the truncation error tolerance tight: at the default of 7 the step
* grows across switch edges and the run stops with a step too small at vref.
.option method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
save v(det) v(det_far)
tran 20n 450u 0 100n
let across_detector = v(det_far) - v(det)
let code = 0
while code lt 64
  let from_time = 54.25u + code * 6.25u
  let to_time = from_time + 1u
  meas tran step_bias avg across_detector from=$&from_time to=$&to_time
  echo "search $&code $&step_bias"
  let code = code + 1
end
.endc
