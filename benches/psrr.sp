* psrr bench: supply rejection across the detector, buffer tracking, each chopper state
* AC from vdd (1 V) to bias = V(det_far) - V(det) at 100 kHz, frame mode, with the chopper standing
* still in each state in turn: ph1 high (straight), then ph2 high (crossed), set through the
* slice's state parameter. buffer_db is the worse of the two. Real blocks, no stand-ins:
* benches/ss_slice.inc (bias_gen, ctia, buffer, trim_dac at code 100000 through level_up, cal_switch
* with cal low through level_up). The CTIA holds det at vref as in a frame, its output mid-range.
* Detector 16.7 kohm || 6.1 pF from det to det_far; CTIA output loaded by the LPF sampling cap
* (10 pF cap_cmim) directly, without the LPF's 100 kohm. vref 1.1 V through 1 kohm. Logic highs
* ride on vdd.
* Small-signal AC: the 1 MHz ripple is the AC source itself, so the deck carries no ripple.
* Bench-only aids (R7): a noiseless 1e15 H inductor with a source from out to det closes the DC
* path across Cint (out = det + 0.4 V); a second one holds det at DC from vhold. vhold is set by
* secant steps until it carries under 2 nA, so the operating point is the free one; at AC both
* inductors are open. Nodesets start the op (the buffer and CTIA loops do not converge from zero).
* The internal CTIA and buffer nets read here are listed in spice/probed_nets.toml, which the
* layout labels on metal, so an extracted core keeps their names.
.include $ROOT/benches/ss_slice.inc
.nodeset v(det)=1.1 v(det_far)=1.1 v(force)=1.1 v(xs.sense)=1.1 v(out)=1.5
+ v(xs.xbuf.tail)=1.8 v(xs.xbuf.o1)={vdd-0.8} v(xs.xbuf.xa)={vdd-0.8}
+ v(xs.xctia_control.xb)={vdd} v(xs.xctia_control.x)=0 v(xs.xctia_control.late)=0 v(xs.xctia_control.late_b)={vdd} v(xs.xctia_control.late_d)=0 v(xs.xctia_control.sint)={vdd} v(xs.xctia_control.sint_b)=0
+ v(xs.xctia.fa)=0.18 v(xs.xctia.fb)=0.18 v(xs.xctia.da)=0.18 v(xs.xctia.db)=0.18 v(xs.xctia.tail)=1.9
+ v(xs.xctia.ga)=1.1 v(xs.xctia.gb)=1.1 v(xs.xctia.xa)={vdd-0.85} v(xs.xctia.ya)={vdd-0.2}
+ v(xs.xctia.yb)={vdd-0.2} v(xs.xctia.ta)={vdd-0.2} v(xs.xctia.tb)={vdd-0.2}

vsupply vdd 0 {vdd} ac 1
vlogic vddl 0 {vddl}
vgnd lo 0 0
* chip vref through 1 kohm
vrefsrc vrs 0 1.1
rref vrs vref 1k
xs det det_far vref vref out force force vdd lo vddl vdd ss_slice
* detector
cdet det det_far 6.1p
rdet det det_far 16.7k
* LPF sampling cap on the CTIA output
xload out 0 cap_cmim w=81.6u l=81.6u
* bench-only DC path across Cint
vos out lx 0.4
lin lx det 1e15
* bench-only DC hold of det, nulled before the analysis
vhold hsrc 0 1.1
lhold hsrc det 1e15

.control
set num_threads=1
set done = 0
foreach state 1 2
  * hold the chopper state
  alterparam ss_slice state = $state
  reset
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
  * operating point: det within 5 mV of vref, hold idle, CTIA devices saturated, state held
  let vd = v(vdd)
  let det_err = v(det) - v(vref)
  let ihold = abs(i(vhold))
  let sat_n = (v(xs.xctia.fa) gt 0.1) & (v(out) - v(xs.xctia.fb) gt 0.12) & (v(xs.xctia.xa) - v(xs.xctia.fa) gt 0.12)
  let sat_p = (vd - v(xs.xctia.ya) gt 0.1) & (v(xs.xctia.yb) - v(out) gt 0.12) & (v(xs.xctia.ya) - v(xs.xctia.xa) gt 0.12)
  let sat_t = (vd - v(xs.xctia.tail) gt 0.18) & (v(xs.xctia.tail) - v(xs.xctia.da) gt 0.2)
  let phase_ok = ((v(xs.ph1) gt vd/2) & (v(xs.ph2) lt vd/2) & ($state eq 1)) | ((v(xs.ph2) gt vd/2) & (v(xs.ph1) lt vd/2) & ($state eq 2))
  let op_ok = (abs(det_err) lt 5m) & (ihold lt 2n) & sat_n & sat_p & sat_t & phase_ok
  let det_err_mv = det_err * 1e3
  let ihold_na = ihold * 1e9
  let bias_uv = (v(det_far) - v(det)) * 1e6
  echo "op_ok_ph{$state} = $&op_ok"
  echo "op_det_ph{$state}_mv = $&det_err_mv"
  echo "op_hold_ph{$state}_na = $&ihold_na"
  echo "op_bias_ph{$state}_uv = $&bias_uv"
  if op_ok gt 0
    ac dec 20 1k 10meg
    let g = -db(v(det_far) - v(det))
    let r100k = 0
    let r1m = 0
    meas ac r100k FIND g AT=100k
    meas ac r1m FIND g AT=1meg
    if (r100k gt 0) & (r1m gt 0)
      echo "buffer_ph{$state}_db = $&r100k"
      echo "buffer_1mhz_ph{$state}_db = $&r1m"
      set psrr_$state = "$&r100k"
      set psrr1m_$state = "$&r1m"
      let count = $done + 1
      set done = "$&count"
    end
  end
end
* report the worse state, only when both ran
if $done eq 2
  let worse = ($psrr_1 + $psrr_2 - abs($psrr_1 - $psrr_2)) / 2
  let worse_1m = ($psrr1m_1 + $psrr1m_2 - abs($psrr1m_1 - $psrr1m_2)) / 2
  echo "buffer_db = $&worse"
  echo "buffer_1mhz_db = $&worse_1m"
end
.endc
.end
