* buffer_offset bench: the buffer's static offset in each chopper state
* The buffer follows det, forces det_far through cal_switch in frame mode (cal low through
* level_up) and senses det_far. Detector 16.7 kohm || 6.1 pF; det held at 1.1 V through 1 kohm.
* Bias from bias_gen, its CTIA and comparator outputs sinking from vdd through 10 kohm; trim_dac
* at code 100000 with half low, each line through level_up from vddl or ground through 500 ohm,
* its vref 1.1 V through 1 kohm. The phases come from bench sources through 500 ohm: ph1 high
* (straight) at the operating point, then one flip to ph2 high (crossed) at 1 us with 10 ns
* edges and 50 ns of non-overlap, read at 30 us. The flip in a transient finds the second state
* from the first where a second operating point of some seeds does not converge.
* Figures (V(force) - V(det) at the operating point):
* offset_ph1_uv, offset_ph2_uv  the static offset in each state
* chopped_signed_uv             half their difference: the first-stage offset that the choppers
*                               turn into a square wave; its sigma over seeds is the budget's
* chopped_uv                    its magnitude
* residual_uv                   half their sum: the offset that chopping leaves, static part
* gm1_us                        gm of one input device, for the trim LSB I_unit / gm1
* buffer_ua                     the buffer's supply current
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
* hold det at 1.1 V
vdet dsrc 0 1.1
rdsrc dsrc det 1k
* detector
rdet det_far det 16.7k
cdet det_far det 6.1p
* bias every block; the CTIA and comparator outputs sink from vdd
xbias vdd 0 ib_ctia ib_buf ib_dac ib_cmp ib_lpf bias_gen
rctia vdd ib_ctia 10k
rcmp vdd ib_cmp 10k
* hold the chopper state
vp1 p1s 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vp1b p1bs 0 pwl(0 0 1u 0 1.01u {vdd})
vp2 p2s 0 pwl(0 0 1.05u 0 1.06u {vdd})
vp2b p2bs 0 pwl(0 {vdd} 1.05u {vdd} 1.06u 0)
rp1 p1s ph1 500
rp1b p1bs ph1_b 500
rp2 p2s ph2 500
rp2b p2bs ph2_b 500
* set code 100000, half low, cal low
rt0 0 t0 500
rt1 0 t1 500
rt2 0 t2 500
rt3 0 t3 500
rt4 0 t4 500
rt5 vddl t5 500
rth 0 th 500
rtc 0 tc 500
xu0 t0 b0 b0_b vddl vdd 0 level_up
xu1 t1 b1 b1_b vddl vdd 0 level_up
xu2 t2 b2 b2_b vddl vdd 0 level_up
xu3 t3 b3 b3_b vddl vdd 0 level_up
xu4 t4 b4 b4_b vddl vdd 0 level_up
xu5 t5 b5 b5_b vddl vdd 0 level_up
xuh th half half_b vddl vdd 0 level_up
xuc tc cal cal_b vddl vdd 0 level_up
* chip vref through 1 kohm
vrefsrc vrs 0 1.1
rref vrs vref 1k
xdac b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b half half_b trimp trimn vref ib_dac vdd 0 trim_dac
* follow det onto det_far; the buffer's supply through vbuf
vbuf vdd vdd_buf 0
xbuf det sense force trimp trimn ib_buf ph1 ph1_b ph2 ph2_b vdd_buf 0 buffer
xcal force sense det_far det cal cal_b vdd 0 cal_switch
.nodeset v(det)=1.1 v(det_far)=1.1 v(force)=1.1 v(sense)=1.1 v(xbuf.tail)=1.8
+ v(xbuf.o1)={vdd-0.8} v(xbuf.xa)={vdd-0.8} v(trimp)=1.08 v(trimn)=1.08 v(xbuf.da)=1.08
+ v(xbuf.db)=1.08 v(xbuf.ya)={vdd-0.3} v(xbuf.yb)={vdd-0.3} v(xbuf.ta)={vdd-0.27} v(xbuf.tb)={vdd-0.27}
+ v(xbuf.ga)=1.1 v(xbuf.gb)=1.1

* Offsets of microvolts on 1.1 V nodes: the default reltol (1e-3) and vntol (1 uV) leave
* transient errors of tens of microvolts that decay over tens of microseconds.
* nodedamping scales back any Newton step over 10 V in the operating point. Without it
* some seeds take steps of hundreds of volts, where the impact-ionization current of the
* kit's PSP cards turns the next iterate into a NaN, and no operating point is found. Damped
* steps converge more slowly, so the operating point gets 500 iterations.
.option reltol=1e-6 vntol=1e-9 abstol=1e-15 nodedamping itl1=500
.control
set num_threads=1
* ph1 high
op
let vd = v(vdd)
let off1 = v(force) - v(det)
let ok1 = (v(ph1) gt vd/2) & (v(ph2) lt vd/2) & (abs(off1) lt 20m)
let gm1 = (@n.xbuf.xm1a.nsg13_hv_pmos[gm] + @n.xbuf.xm1b.nsg13_hv_pmos[gm]) / 2
let ibuf = i(vbuf)
set off1_s = "$&off1"
set ok1_s = "$&ok1"
set gm1_s = "$&gm1"
set ibuf_s = "$&ibuf"
set vd_s = "$&vd"
* flip to ph2 high and settle
save v(force) v(det) v(ph1) v(ph2)
tran 10n 30u 0 100n
let diff = v(force) - v(det)
meas tran off2 find diff at=30u
meas tran off2e find diff at=25u
meas tran ph1_end find v(ph1) at=30u
meas tran ph2_end find v(ph2) at=30u
* settled within 0.5 uV over the last 5 us
let ok2 = (ph2_end gt $vd_s / 2) & (ph1_end lt $vd_s / 2) & (abs(off2) lt 20m) & (abs(off2 - off2e) lt 0.5u)
let ok = $ok1_s & ok2
echo "op_ok = $&ok"
if ok gt 0
  let offset_ph1_uv = $off1_s * 1e6
  let offset_ph2_uv = off2 * 1e6
  let chopped_signed_uv = (offset_ph1_uv - offset_ph2_uv) / 2
  let chopped_uv = abs(chopped_signed_uv)
  let residual_uv = (offset_ph1_uv + offset_ph2_uv) / 2
  let gm1_us = $gm1_s * 1e6
  let buffer_ua = $ibuf_s * 1e6
  print offset_ph1_uv offset_ph2_uv chopped_signed_uv chopped_uv residual_uv gm1_us buffer_ua
end
.endc
.end
