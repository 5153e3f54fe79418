Bias generator start-up
* Ramp the supply from zero in 10 us with the 1 MHz ripple on top, load each
* output with a PMOS diode as its block does, and time the settling of one
* output to within 1% of its final current.

* Supply ramp and ripple
vramp vdd_ideal 0 pwl(0 0 10u {vdd})
vripple vdd vdd_ideal pulse(-0.025 0.025 0 10n 10n 490n 1u)

* Load the outputs as the blocks do
XD1 ib_ctia ib_ctia vdd vdd sg13_hv_pmos w=50u l=4u ng=5
XD2 ib_buf ib_buf vdd vdd sg13_hv_pmos w=50u l=4u ng=5
XD3 ib_dac ib_dac vdd vdd sg13_hv_pmos w=50u l=4u ng=5
vsense vdd sense_top 0
XD4 ib_cmp ib_cmp sense_top vdd sg13_hv_pmos w=50u l=4u ng=5

XDUT vdd 0 ib_ctia ib_buf ib_dac ib_cmp ib_lpf bias_gen

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vsense)
tran 5n 60u 0 20n
let current = i(vsense)
* Average over each ripple period and find the last period outside 1%
linearize current
let step = time[1] - time[0]
let per_period = floor(1u / step + 0.5)
let first = floor(10u / step + 0.5)
let count = floor(49u / step / per_period)
let last = first + (count - 10) * per_period
let final = mean(current[last, last + 10 * per_period - 1])
let settle_us = 0
let index = 0
while index lt count
  let begin = first + index * per_period
  let window = mean(current[begin,begin + per_period - 1])
  if abs(window - final) gt 0.01 * abs(final)
    let settle_us = (index + 1) * per_period * step * 1e6
  end
  let index = index + 1
end
print settle_us
let current_ua = final * 1e6
print current_ua
.endc
.end
