* buffer_loop bench: follower loop gain with the detector load, each chopper state
* Real blocks from benches/ss_slice.inc, no stand-ins: the buffer follows det (inp), forces det_far
* through cal_switch in frame mode (cal low through level_up) and senses det_far; bias from
* bias_gen, trim_dac at code 100000 through level_up, vref 1.1 V through 1 kohm. Detector
* 16.7 kohm || 6.1 pF from det_far to det; det held by the CTIA's virtual ground (integrating),
* its output mid-range and loaded by the LPF sampling cap (10 pF cap_cmim) directly. The channel
* has the LPF's 100 kohm in front of that cap, and the cap off in ph2, which leaves less margin.
* The chopper stands still in each state in turn: ph1 high (straight), then ph2 high (crossed),
* set through the slice's state parameter. pm_deg is the smaller of the two margins.
* Per state: pm, the loop's DC gain (gain, at 0.2 Hz) and unity-gain frequency (ugf), and the
* buffer's own GBW: the unity crossing of its gain T/beta, where beta = (V(sense) - V(det)) /
* V(force) from the voltage injection. The loop's ugf is lower than GBW, since det, held by the
* CTIA, moves with about half of det_far.
* The loop returns through both inputs (det and sense), so it is broken at the buffer's output
* by Tian's method (voltage then current injection) between bufo and force.
* AC bench: no supply ripple, it does not bear on the loop gain.
* Writes in the run folder loop_gain_ph1.txt and loop_gain_ph2.txt, one for each state: the loop
* gain in dB and its phase in degrees against frequency, read by scripts/plot_loop.py.
* Bench-only aids (R7): a noiseless 1e15 H inductor with a source from out to det closes the DC
* path across Cint (out = det + 0.4 V); a second one holds det at DC from vhold, set by secant
* steps until it carries under 2 nA, so the operating point is the free one. Both are open at
* every analysed frequency. Nodesets start the op.
* The internal CTIA and buffer nets read here are listed in spice/probed_nets.toml, which the
* layout labels on metal, so an extracted core keeps their names.
.include $ROOT/benches/ss_slice.inc
.nodeset v(det)=1.1 v(det_far)=1.1 v(force)=1.1 v(bo)=1.1 v(xs.sense)=1.1 v(out)=1.5
+ v(xs.xctia_control.xb)={vdd} v(xs.xctia_control.x)=0 v(xs.xctia_control.late)=0 v(xs.xctia_control.late_b)={vdd} v(xs.xctia_control.late_d)=0 v(xs.xctia_control.sint)={vdd} v(xs.xctia_control.sint_b)=0
+ v(xs.xctia.fa)=0.18 v(xs.xctia.fb)=0.18 v(xs.xctia.da)=0.18 v(xs.xctia.db)=0.18 v(xs.xctia.tail)=1.9
+ v(xs.xctia.ga)=1.1 v(xs.xctia.gb)=1.1 v(xs.xctia.xa)={vdd-0.85} v(xs.xctia.ya)={vdd-0.2}
+ v(xs.xctia.yb)={vdd-0.2} v(xs.xctia.ta)={vdd-0.2} v(xs.xctia.tb)={vdd-0.2}
+ v(xs.xbuf.tail)=1.8 v(xs.xbuf.o1)={vdd-0.8} v(xs.xbuf.xa)={vdd-0.8}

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
set done = 0
foreach state 1 2
  * hold the chopper state
  alterparam ss_slice state = $state
  reset
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 0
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
  * check the operating point: det near vref, hold idle, buffer and CTIA devices saturated
  let vd = v(vdd)
  let det_err = v(det) - v(vref)
  let ihold = abs(i(vhold))
  let bias0 = v(det_far) - v(det)
  let ok = (abs(det_err) lt 5m) & (ihold lt 2n) & (abs(bias0) lt 5m)
  let ok = ok & (vd - v(xs.xbuf.tail) gt 0.2) & (v(xs.xbuf.tail) - v(xs.xbuf.da) gt 0.2) & (v(xs.xbuf.tail) - v(xs.xbuf.db) gt 0.2)
  let ok = ok & (v(xs.trimp) gt 0.35) & (v(xs.trimn) gt 0.35) & (v(xs.xbuf.xa) - v(xs.trimp) gt 0.2) & (v(xs.xbuf.o1) - v(xs.trimn) gt 0.2)
  let ok = ok & (v(xs.xbuf.ya) - v(xs.xbuf.xa) gt 0.15) & (v(xs.xbuf.yb) - v(xs.xbuf.o1) gt 0.15) & (vd - v(xs.xbuf.ta) gt 0.12) & (vd - v(xs.xbuf.tb) gt 0.12)
  let ok = ok & (v(bo) gt 0.3) & (vd - v(bo) gt 0.3)
  * the slice holds the wanted state
  let phase_ok = ((v(xs.ph1) gt vd/2) & (v(xs.ph2) lt vd/2) & ($state eq 1)) | ((v(xs.ph2) gt vd/2) & (v(xs.ph1) lt vd/2) & ($state eq 2))
  let ok = ok & phase_ok
  let sat_n = (v(xs.xctia.fa) gt 0.1) & (v(out) - v(xs.xctia.fb) gt 0.12) & (v(xs.xctia.xa) - v(xs.xctia.fa) gt 0.12)
  let sat_p = (vd - v(xs.xctia.ya) gt 0.1) & (v(xs.xctia.yb) - v(out) gt 0.12) & (v(xs.xctia.ya) - v(xs.xctia.xa) gt 0.12)
  let ok = ok & sat_n & sat_p
  let bias_uv = bias0 * 1e6
  let det_mv = det_err * 1e3
  let ihold_na = ihold * 1e9
  echo "op_ok_ph{$state} = $&ok"
  echo "op_bias_ph{$state}_uv = $&bias_uv"
  echo "op_det_ph{$state}_mv = $&det_mv"
  echo "op_hold_ph{$state}_na = $&ihold_na"
  if ok gt 0
    * loop gain by Tian's method
    alter @vinj[acmag] = 1
    ac dec 40 0.1 1g
    let tv = -v(j)/v(k)
    * feedback factor from force to the buffer's input difference (sense - det): det moves too
    let beta = (v(xs.sense) - v(det))/v(k)
    set acv = $curplot
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 40 0.1 1g
    let ti = -i(va)/i(vb)
    let tt = ({$acv}.tv*ti - 1)/({$acv}.tv + ti + 2)
    let mag = abs(tt)
    let gdb = db(tt)
    let ph = 180*cph(tt)/pi
    * refer the unwrapped phase to the low-frequency end, so an unstable loop reads negative
    let ph_start = ph[0]
    let ph = ph - 360 * floor((ph_start + 180) / 360)
    * write the loop gain's curve for the plot
    wrdata loop_gain_ph{$state}.txt gdb ph
    * the buffer's own gain with its real load, loop gain over feedback factor
    let abuf = mag(tt/{$acv}.beta)
    let gbw = 0
    * dec 40 from 0.1 Hz: index 360 is 100 MHz
    let abuf_100m = abuf[360]
    if abuf_100m lt 1
      meas ac gbw WHEN abuf=1 FALL=LAST TO=100meg
    end
    let gbw_mhz = gbw / 1e6
    set gbw_s = "$&gbw_mhz"
    let ugf = 0
    let g0 = 0
    meas ac ugf WHEN mag=1 FALL=LAST
    meas ac phu FIND ph AT=ugf
    meas ac g0 FIND gdb AT=0.2
    if $gbw_s gt 0
      echo "gbw_ph{$state}_mhz = $gbw_s"
    end
    if (ugf gt 0) & (g0 gt 0)
      let pm = 180 + phu
      let ugf_mhz = ugf / 1e6
      echo "pm_ph{$state}_deg = $&pm"
      echo "gain_ph{$state}_db = $&g0"
      echo "ugf_ph{$state}_mhz = $&ugf_mhz"
      set pm_$state = "$&pm"
      let count = $done + 1
      set done = "$&count"
    end
  end
end
* report the smaller margin, only when both states ran
if $done eq 2
  let pm_both = ($pm_1 + $pm_2 - abs($pm_1 - $pm_2)) / 2
  echo "pm_deg = $&pm_both"
end
.endc
.end
