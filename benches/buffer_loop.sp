* buffer_loop bench: follower loop gain with the detector load
* Real blocks from benches/ss_slice.inc, no stand-ins: the buffer follows det (inp), forces det_far
* through cal_switch in frame mode (cal low through level_up) and senses det_far; bias from
* bias_gen, trim_dac at code 100000 through level_up, vref 1.1 V through 1 kohm. Detector
* 16.7 kohm || 6.1 pF from det_far to det; det held by the CTIA's virtual ground (integrating,
* ph1 static), its output mid-range and loaded by the LPF sampling cap (10 pF cap_cmim).
* The loop returns through both inputs (det and sense), so it is broken at the buffer's output
* by Tian's method (voltage then current injection) between bufo and force.
* AC bench: no supply ripple, it does not bear on the loop gain.
* Bench-only aids (R7): a noiseless 1e15 H inductor with a source from out to det closes the DC
* path across Cint (out = det + 0.4 V); a second one holds det at DC from vhold, set by secant
* steps until it carries under 2 nA, so the operating point is the free one. Both are open at
* every analysed frequency. Nodesets start the op.
.include $ROOT/benches/ss_slice.inc
.nodeset v(det)=1.1 v(det_far)=1.1 v(force)=1.1 v(bo)=1.1 v(xs.sense)=1.1 v(out)=1.5
+ v(xs.xctia.xb)={vdd} v(xs.xctia.x)=0 v(xs.xctia.xd)=0 v(xs.xctia.sint)={vdd} v(xs.xctia.sint_b)=0
+ v(xs.xctia.fa)=0.18 v(xs.xctia.fb)=0.18 v(xs.xctia.da)=0.18 v(xs.xctia.db)=0.18 v(xs.xctia.tail)=1.9
+ v(xs.xctia.ga)=1.1 v(xs.xctia.gb)=1.1 v(xs.xctia.xa)={vdd-0.85} v(xs.xctia.ya)={vdd-0.2}
+ v(xs.xctia.yb)={vdd-0.2} v(xs.xctia.ta)={vdd-0.2} v(xs.xctia.tb)={vdd-0.2}

vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}
vgnd lo 0 0
* chip vref through 1 kohm
vrefsrc vrs 0 1.1
rref vrs vref 1k
xs det det_far vref vref out bo force vdd lo vddl vdd ss_slice
* detector
cdet det_far det 6.1p
rdet det_far det 16.7k
* LPF sampling cap on the CTIA output
xload out 0 cap_cmim w=81.6u l=81.6u
* bench-only DC path across Cint
vos out lx 0.4
lin lx det 1e15
* bench-only DC hold of det, nulled before the analysis
vhold hsrc 0 1.1
lhold hsrc det 1e15
* Tian probe between the buffer output bo and force
va bo j 0
vinj k j dc 0 ac 0
vb k force 0
iinj 0 j dc 0 ac 0

.control
set num_threads=1
* null the hold: secant on vhold
set va0 = 1.1
set va1 = 1.0995
alter vhold dc = $va0
op
let tmp = i(vhold)
set ia0 = "$&tmp"
repeat 6
  alter vhold dc = $va1
  op
  let tmp = i(vhold)
  set ia1 = "$&tmp"
  let di = ($ia1) - ($ia0)
  if abs(di) gt 1e-15
    let vn = ($va1) - ($ia1) * (($va1) - ($va0)) / di
    set va0 = "$va1"
    set ia0 = "$ia1"
    set va1 = "$&vn"
  end
end
alter vhold dc = $va1
op
* operating point: det within 5 mV of vref, hold idle, buffer and CTIA devices saturated
let vd = v(vdd)
let det_err = v(det) - v(vref)
let ihold = abs(i(vhold))
let bias0 = v(det_far) - v(det)
let ok = (abs(det_err) lt 5m) & (ihold lt 2n) & (abs(bias0) lt 5m)
let ok = ok & (vd - v(xs.xbuf.tail) gt 0.2) & (v(xs.xbuf.tail) - v(xs.xbuf.d1) gt 0.2) & (v(bo) gt 0.2) & (vd - v(bo) gt 0.2)
let ok = ok & (v(xs.trimn) gt 0.2) & (v(xs.trimp) gt 0.2) & (v(xs.xbuf.d1) - v(xs.trimn) gt 0.2)
let sat_n = (v(xs.xctia.fa) gt 0.1) & (v(out) - v(xs.xctia.fb) gt 0.12) & (v(xs.xctia.xa) - v(xs.xctia.fa) gt 0.12)
let sat_p = (vd - v(xs.xctia.ya) gt 0.1) & (v(xs.xctia.yb) - v(out) gt 0.12) & (v(xs.xctia.ya) - v(xs.xctia.xa) gt 0.12)
let ok = ok & sat_n & sat_p
let bias_uv = bias0 * 1e6
let det_mv = det_err * 1e3
let ihold_na = ihold * 1e9
echo "op_ok = $&ok"
echo "op_bias_uv = $&bias_uv"
echo "op_det_mv = $&det_mv"
echo "op_hold_na = $&ihold_na"
if ok gt 0
  alter @vinj[acmag] = 1
  ac dec 40 0.1 1g
  let tv = -v(j)/v(k)
  set acv = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 0.1 1g
  let ti = -i(va)/i(vb)
  let tt = ({$acv}.tv*ti - 1)/({$acv}.tv + ti + 2)
  let mag = abs(tt)
  let gdb = db(tt)
  let ph = 180*cph(tt)/pi
  meas ac ugf WHEN mag=1 FALL=LAST
  meas ac phu FIND ph AT=ugf
  meas ac g0 FIND gdb AT=1
  if ugf gt 0
    let pm = 180 + phu
    let pm = pm - 360 * floor(pm / 360)
    echo "pm_deg = $&pm"
  end
end
.endc
.end
