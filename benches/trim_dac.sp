* trim_dac bench: bias over the trim codes in calibration mode, each chopper state
* Real blocks: bias_gen feeds the DAC and the buffer, every code line and cal go through level_up
* from bench sources through 500 ohm, and the DAC steers into the chopped buffer's trim inputs.
* Calibration connection as in the channel: the buffer senses its own force node, and force
* reaches det through R_cal and S_cal. det is held at 1.1 V through 1 kohm, standing in for the
* CTIA's virtual ground, and vref comes from the chip pin's source through 1 kohm. The detector
* hangs on det with its far terminal open, as S_far leaves it in calibration.
* The buffer's phases come from bench sources through 500 ohm and stand still in each chopper
* state in turn: ph1 high (straight), then ph2 high (crossed). The trim current enters on the
* unchopped side of the folding-node chopper, so its shift must be the same in both states.
* One DC sweep for each state, no supply ripple. Every point is checked at every code line,
* half, cal and the phases, and code_errors counts the lines off their levels.
* Figures for each state: the bias V(force) - V(det) against code with half low and high gives
* lsb_uv (end points over 63 codes), the smallest and largest step, range_low_uv and
* range_high_uv from the middle code (100000, half low) to the ends, half_lsb, and monotonic,
* 1 when all 128 levels (each code with half high, then half low) rise. avg_offset_uv is the
* middle code's bias averaged over the two states, the untrimmed average offset of the buffer.
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
* chip vref through 1 kohm
Vvref vsrc 0 1.1
Rvref vsrc vref 1k
* CTIA virtual ground on det
Vdet dsrc 0 1.1
Rdet1 dsrc det 1k
* detector, far terminal open
Cdet det_far det 6.1p
Rdet det_far det 16.7k
* bias every block; the CTIA's and the comparator's sinks into 10 kohm
Xbias vdd 0 ib_ctia ib_buf ib_dac ib_cmp ib_lpf bias_gen
Rctia vdd ib_ctia 10k
Rcmp vdd ib_cmp 10k
* control inputs: bench sources through 500 ohm into level shifters
* One swept level n sets them all: code c = floor(n/2), half high at even n and low at odd n,
* so the sweep runs each code with half high, then half low. Each point starts from the last.
Vlevel lvl 0 0
Bc0 sc0 0 V = {vddl} * (floor((v(lvl) + 0.5)/2) - 2*floor((v(lvl) + 0.5)/4))
Bc1 sc1 0 V = {vddl} * (floor((v(lvl) + 0.5)/4) - 2*floor((v(lvl) + 0.5)/8))
Bc2 sc2 0 V = {vddl} * (floor((v(lvl) + 0.5)/8) - 2*floor((v(lvl) + 0.5)/16))
Bc3 sc3 0 V = {vddl} * (floor((v(lvl) + 0.5)/16) - 2*floor((v(lvl) + 0.5)/32))
Bc4 sc4 0 V = {vddl} * (floor((v(lvl) + 0.5)/32) - 2*floor((v(lvl) + 0.5)/64))
Bc5 sc5 0 V = {vddl} * (floor((v(lvl) + 0.5)/64) - 2*floor((v(lvl) + 0.5)/128))
Bch sch 0 V = {vddl} * (1 - (floor(v(lvl) + 0.5) - 2*floor((v(lvl) + 0.5)/2)))
Vcal scal 0 {vddl}
Rc0 sc0 ic0 500
Rc1 sc1 ic1 500
Rc2 sc2 ic2 500
Rc3 sc3 ic3 500
Rc4 sc4 ic4 500
Rc5 sc5 ic5 500
Rch sch ich 500
Rcal scal ical 500
XL0 ic0 b0 b0_b vddl vdd 0 level_up
XL1 ic1 b1 b1_b vddl vdd 0 level_up
XL2 ic2 b2 b2_b vddl vdd 0 level_up
XL3 ic3 b3 b3_b vddl vdd 0 level_up
XL4 ic4 b4 b4_b vddl vdd 0 level_up
XL5 ic5 b5 b5_b vddl vdd 0 level_up
XLH ich half half_b vddl vdd 0 level_up
XLC ical cal cal_b vddl vdd 0 level_up
* chopper phases: bench sources through 500 ohm
Vp1 sp1 0 {vdd}
Vp1b sp1b 0 0
Vp2 sp2 0 0
Vp2b sp2b 0 {vdd}
Rp1 sp1 ph1 500
Rp1b sp1b ph1_b 500
Rp2 sp2 ph2 500
Rp2b sp2b ph2_b 500
Xdac b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b half half_b trimp trimn vref ib_dac vdd 0 trim_dac
Xbuf det sense force trimp trimn ib_buf ph1 ph1_b ph2 ph2_b vdd 0 buffer
Xsw force sense det_far det cal cal_b vdd 0 cal_switch

.control
set num_threads=1
* read the corner's supply
op
let vdv = v(vdd)
set vds = "$&vdv"
let msum = 0
set mids = 0
set state = 1
foreach hi 1 0
  echo "chopper_state = $state"
  * hold the chopper state
  let vhv = $hi * $vds
  let vlo = (1 - $hi) * $vds
  set vh = "$&vhv"
  set vl = "$&vlo"
  alter vp1 dc = $vh
  alter vp2b dc = $vh
  alter vp1b dc = $vl
  alter vp2 dc = $vl
  * sweep the 128 levels
  dc vlevel 0 127 1
  let n = floor(v(lvl) + 0.5)
  let level = v(force) - v(det)
  * check every code line, half, cal and the phases at their levels
  let code = floor(n/2)
  let h = 1 - (n - 2*code)
  let wrong = (abs(v(half) - h*$vds) gt 0.3) + (abs(v(half_b) - (1 - h)*$vds) gt 0.3)
  let wrong = wrong + (abs(v(cal) - $vds) gt 0.3) + (abs(v(ph1) - $vh) gt 0.1) + (abs(v(ph2) - $vl) gt 0.1)
  let bit = floor(code/1) - 2*floor(code/2)
  let wrong = wrong + (abs(v(b0) - bit*$vds) gt 0.3) + (abs(v(b0_b) - (1 - bit)*$vds) gt 0.3)
  let bit = floor(code/2) - 2*floor(code/4)
  let wrong = wrong + (abs(v(b1) - bit*$vds) gt 0.3) + (abs(v(b1_b) - (1 - bit)*$vds) gt 0.3)
  let bit = floor(code/4) - 2*floor(code/8)
  let wrong = wrong + (abs(v(b2) - bit*$vds) gt 0.3) + (abs(v(b2_b) - (1 - bit)*$vds) gt 0.3)
  let bit = floor(code/8) - 2*floor(code/16)
  let wrong = wrong + (abs(v(b3) - bit*$vds) gt 0.3) + (abs(v(b3_b) - (1 - bit)*$vds) gt 0.3)
  let bit = floor(code/16) - 2*floor(code/32)
  let wrong = wrong + (abs(v(b4) - bit*$vds) gt 0.3) + (abs(v(b4_b) - (1 - bit)*$vds) gt 0.3)
  let bit = floor(code/32) - 2*floor(code/64)
  let wrong = wrong + (abs(v(b5) - bit*$vds) gt 0.3) + (abs(v(b5_b) - (1 - bit)*$vds) gt 0.3)
  let errors = length(wrong)*mean(wrong) + (length(level) ne 128)
  * split half high (even n) and half low (odd n)
  let high = vector(64)
  let low = vector(64)
  let c = 0
  while c lt 64
    let high[c] = level[2*c]
    let low[c] = level[2*c + 1]
    let c = c + 1
  end
  let lsb = 1e6*(low[63] - low[0])/63
  let steps = 1e6*(low[1,63] - low[0,62])
  let lmin = vecmin(steps)
  let lmax = vecmax(steps)
  let rlow = 1e6*(low[32] - low[0])
  let rhigh = 1e6*(low[63] - low[32])
  let rises = level[1,127] - level[0,126]
  let mono = vecmin(rises) gt 0
  let hl = mean(low - high)/(lsb*1e-6)
  let mid = 1e6*low[32]
  echo "code_errors = $&errors"
  echo "lsb_uv = $&lsb"
  echo "lsb_min_uv = $&lmin"
  echo "lsb_max_uv = $&lmax"
  echo "range_low_uv = $&rlow"
  echo "range_high_uv = $&rhigh"
  echo "half_lsb = $&hl"
  echo "monotonic = $&mono"
  echo "offset_mid_uv = $&mid"
  let total = $mids + mid
  set mids = "$&total"
  let next = $state + 1
  set state = "$&next"
end
* untrimmed average offset over the two states
let avg_abs = abs($mids/2)
echo "avg_offset_uv = $&avg_abs"
.endc
.end
