* trim_dac bench: bias over the trim codes in calibration mode
* Codes through level_up instances driven from bench sources through 500 ohm; cal high
* the same way. Buffer with R_cal load: force - R_cal - S_cal - det, det held at 1.1 V
* through 1 kohm from vref because the CTIA does not exist yet; vref through 1 kohm from
* the bench source (the chip pin). DC operating points: no supply ripple.
* Bias: bias_gen does not exist yet, so ideal 5 uA bench sinks feed ib_buf and ib_dac.
* With them gm1 does not track the rppd, so the LSB moves with corner more than it will
* under the constant-gm bias_gen. (A bench beta multiplier failed every op stepping.)
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vvref vsrc 0 1.1
Rvref vsrc vref 1k
Rdet1 vref det 1k
Cdet det_far det 6.1p
Rdet det_far det 16.7k
* bench sinks standing in for bias_gen ib_buf and ib_dac
Iibb ib_buf 0 5u
Iibd ib_dac 0 5u
* control inputs: bench sources through 500 ohm into level shifters
Vc0 sc0 0 0
Vc1 sc1 0 0
Vc2 sc2 0 0
Vc3 sc3 0 0
Vc4 sc4 0 0
Vc5 sc5 0 0
Vch sch 0 0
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
Xdac b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b half half_b trimp trimn vref ib_dac vdd 0 trim_dac
Xbuf det sense force trimp trimn ib_buf vdd 0 buffer
Xsw force sense det_far det cal cal_b vdd 0 cal_switch

.control
set num_threads=1
let bias = vector(64)
let c = 0
let k = 0
let vb = 0
op
let vlt = v(vddl)
set vls = "$&vlt"
while c lt 64
  let k = 0
  while k lt 6
    let bit = floor(c/(2^k)) - 2*floor(c/(2^(k+1)))
    let vb = bit*$vls
    alter vc$&k dc = $&vb
    let k = k + 1
  end
  op
  let bias[c] = v(force) - v(det)
  let c = c + 1
end
* code 32 with half high
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = $vls
alter vch dc = $vls
op
let b32h = v(force) - v(det)
let ivref = abs(i(vvref))*1e6
let steps = bias[1,63] - bias[0,62]
let lmin = 1e6*vecmin(steps)
let lmax = 1e6*vecmax(steps)
let rneg = 1e3*abs(bias[32] - bias[0])
let rpos = 1e3*abs(bias[63] - bias[32])
let mono = vecmin(steps) gt 0
let omid = 1e6*bias[32]
let hstep = 1e6*(bias[32] - b32h)
let lsb = (bias[63] - bias[0])/63
let hlsb = (bias[32] - b32h)/lsb
echo "lsb_min_uv = $&lmin"
echo "lsb_max_uv = $&lmax"
echo "range_neg_mv = $&rneg"
echo "range_pos_mv = $&rpos"
echo "monotonic = $&mono"
echo "offset_mid_uv = $&omid"
echo "half_lsb = $&hlsb"
echo "vref_load_ua = $&ivref"
.endc
.end
