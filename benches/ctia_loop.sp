* CTIA loop gain with the detector load and the buffer tracking (Blackman impedance method at det)
* Real blocks from benches/ss_slice.inc, no stand-ins: bias_gen, ctia, buffer following det and
* driving det_far through cal_switch in frame mode (cal low through level_up), trim_dac at code
* 100000 through level_up, all control lines from bench sources through 500 ohm; vref 1.1 V
* through 1 kohm. Detector 6.1 pF || 16.7 kohm between det and det_far; CTIA output loaded by
* the LPF sampling cap (10 pF cap_cmim) directly. The channel has the LPF's 100 kohm in front of
* that cap, and the cap off in ph2, which leaves the loop less margin. The choppers stand still in
* each state in turn, ph1 high (straight) then ph2 high (crossed), through the slice's state
* parameter.
* Two identical slices at the same operating point. xa is the closed loop. In xb the CTIA's vref
* port follows det's AC (DC from xa's vref), so its OTA sees no differential signal while every
* passive load, the buffer and its loop stay: the loop with its controlled source killed.
* Blackman at det (shorting det kills the loop): Z_closed = Z_open/(1+T), so T = Zb/Za - 1.
* pm_deg is the lowest of both states at the CTIA output of 1.5, 0.4 and 2.55 V. AC bench: no
* supply ripple.
* Bench-only aids (R7): per slice a noiseless 1e15 H inductor with a source from out to det closes
* the DC path across Cint (out = det + vos); a second one holds det at DC from vhold, set by secant
* steps until it carries under 2 nA, so the operating point is the free one. Both are open at
* every analysed frequency. Nodesets start the op.
* The internal CTIA and buffer nets read here are listed in spice/probed_nets.toml, which the
* layout labels on metal, so an extracted core keeps their names.
.include $ROOT/benches/ss_slice.inc
.param vo_set=1.5
.nodeset v(deta)=1.1 v(dfara)=1.1 v(forcea)=1.1 v(xa.sense)=1.1 v(outa)={vo_set}
+ v(xa.xctia_control.xb)={vdd} v(xa.xctia_control.x)=0 v(xa.xctia_control.late)=0 v(xa.xctia_control.late_b)={vdd} v(xa.xctia_control.late_d)=0 v(xa.xctia_control.sint)={vdd} v(xa.xctia_control.sint_b)=0
+ v(xa.xctia.fa)=0.18 v(xa.xctia.fb)=0.18 v(xa.xctia.da)=0.18 v(xa.xctia.db)=0.18 v(xa.xctia.tail)=1.9
+ v(xa.xctia.ga)=1.1 v(xa.xctia.gb)=1.1 v(xa.xctia.xa)={vdd-0.85} v(xa.xctia.ya)={vdd-0.2}
+ v(xa.xctia.yb)={vdd-0.2} v(xa.xctia.ta)={vdd-0.2} v(xa.xctia.tb)={vdd-0.2}
.nodeset v(detb)=1.1 v(dfarb)=1.1 v(forceb)=1.1 v(xb.sense)=1.1 v(outb)={vo_set}
+ v(xb.xctia_control.xb)={vdd} v(xb.xctia_control.x)=0 v(xb.xctia_control.late)=0 v(xb.xctia_control.late_b)={vdd} v(xb.xctia_control.late_d)=0 v(xb.xctia_control.sint)={vdd} v(xb.xctia_control.sint_b)=0
+ v(xb.xctia.fa)=0.18 v(xb.xctia.fb)=0.18 v(xb.xctia.da)=0.18 v(xb.xctia.db)=0.18 v(xb.xctia.tail)=1.9
+ v(xb.xctia.ga)=1.1 v(xb.xctia.gb)=1.1 v(xb.xctia.xa)={vdd-0.85} v(xb.xctia.ya)={vdd-0.2}
+ v(xb.xctia.yb)={vdd-0.2} v(xb.xctia.ta)={vdd-0.2} v(xb.xctia.tb)={vdd-0.2}

vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}
vgnd lo 0 0
* chip vref through 1 kohm
vrefsrc vrs 0 1.1

* ---------------- xa: closed loop, AC current into det ----------------
rvra vrs vrefa 1k
xa deta dfara vrefa vrefa outa forcea forcea vdd lo vddl vdd ss_slice
cdeta deta dfara 6.1p
rdeta deta dfara 16.7k
xcla outa 0 cap_cmim w=81.6u l=81.6u
* bench-only DC path across Cint
vosa outa lxa 0.4
lina lxa deta 1e15
* bench-only DC hold of det, nulled before the analysis
vholda hsa 0 1.1
lholda hsa deta 1e15
iinja 0 deta dc 0 ac 1

* ---------------- xb: same, CTIA vref port follows det at AC ----------------
* DC of the CTIA vref from xa's vref (through a bench 1e15 H inductor); AC from det of xb
* (through 1 F). The trim DAC keeps the chip vref.
lcb vrefa cb 1e15
ccb detb cb 1
evb vrefb 0 cb 0 1
rvrb vrs vrefdb 1k
xb detb dfarb vrefb vrefdb outb forceb forceb vdd lo vddl vdd ss_slice
cdetb detb dfarb 6.1p
rdetb detb dfarb 16.7k
xclb outb 0 cap_cmim w=81.6u l=81.6u
vosb outb lxb 0.4
linb lxb detb 1e15
vholdb hsb 0 1.1
lholdb hsb detb 1e15
iinjb 0 detb dc 0 ac 1

.control
set num_threads=1
set okall = 1
set pmmin = 1000
set gnmin = 1000
set nocross = 0
foreach state 1 2
* hold the chopper state
alterparam ss_slice state = $state
reset
foreach vo 1.5 0.4 2.55
  let vos_v = $vo - 1.1
  alter vosa dc = vos_v
  alter vosb dc = vos_v
  * null the holds: secant on each vhold
  set v0a = 1.1
  set v1a = 1.0995
  alter vholda dc = $v0a
  set v0b = 1.1
  set v1b = 1.0995
  alter vholdb dc = $v0b
  op
  let tmp = i(vholda)
  set i0a = "$&tmp"
  let tmp = i(vholdb)
  set i0b = "$&tmp"
  * Stop once the holds carry under 2 nA together, at most six steps
  * Keep the count in shell variables, since each op starts a new plot
  set steps = 0
  set held = 1
  while ($steps lt 6) & ($held gt 0)
    let tmp = $steps + 1
    set steps = "$&tmp"
    alter vholda dc = $v1a
    alter vholdb dc = $v1b
    op
    let tmp = (abs(i(vholda)) + abs(i(vholdb))) ge 2n
    set held = "$&tmp"
    let tmp = i(vholda)
    set i1a = "$&tmp"
    let di = ($i1a) - ($i0a)
    if abs(di) gt 1e-15
      let vn = ($v1a) - ($i1a) * (($v1a) - ($v0a)) / di
      set v0a = "$v1a"
      set i0a = "$i1a"
      set v1a = "$&vn"
    end
    let tmp = i(vholdb)
    set i1b = "$&tmp"
    let di = ($i1b) - ($i0b)
    if abs(di) gt 1e-15
      let vn = ($v1b) - ($i1b) * (($v1b) - ($v0b)) / di
      set v0b = "$v1b"
      set i0b = "$i1b"
      set v1b = "$&vn"
    end
  end
  echo "state $state, out $vo V: $steps secant steps"
  alter vholda dc = $v1a
  alter vholdb dc = $v1b
  op
  * operating point: det within 5 mV of vref, holds idle, out where set, CTIA devices saturated
  let vd = v(vdd)
  let vdet_err = abs(v(deta) - v(vrefa))
  let ih = abs(i(vholda)) + abs(i(vholdb))
  let sat_n = (v(xa.xctia.fa) gt 0.1) & (v(outa) - v(xa.xctia.fb) gt 0.12) & (v(xa.xctia.xa) - v(xa.xctia.fa) gt 0.12)
  let sat_p = (vd - v(xa.xctia.ya) gt 0.1) & (v(xa.xctia.yb) - v(outa) gt 0.12) & (v(xa.xctia.ya) - v(xa.xctia.xa) gt 0.12)
  let sat_t = (vd - v(xa.xctia.tail) gt 0.18) & (v(xa.xctia.tail) - v(xa.xctia.da) gt 0.2)
  * the slice holds the wanted state
  let phase_ok = ((v(xa.ph1) gt vd/2) & (v(xa.ph2) lt vd/2) & ($state eq 1)) | ((v(xa.ph2) gt vd/2) & (v(xa.ph1) lt vd/2) & ($state eq 2))
  let op_here = phase_ok & (vdet_err lt 5m) & (abs(v(detb) - v(deta)) lt 5m) & (ih lt 4n) & sat_n & sat_p & sat_t & (abs(v(outa) - $vo) lt 0.02)
  let bias_uv = (v(dfara) - v(deta)) * 1e6
  let ih_na = ih * 1e9
  set oph = "$&op_here"
  set err = "$&vdet_err"
  set bia = "$&bias_uv"
  set ihs = "$&ih_na"
  if $oph = 0
    set okall = 0
  end
  let pm_here = 0
  let ugf_here = 0
  let gain_here = 0
  let tmax = 0
  let iu = -1
  if $oph = 1
    ac dec 20 0.1 100meg
    let tl = v(detb) / v(deta) - 1
    let tmag = abs(tl)
    let tph = 180 / pi * cph(tl)
    let aota = abs(v(outa) / (v(xa.xctia.ga) - v(xa.xctia.gb)))
    let gain_here = 20 * log10(aota[0])
    let tmax = maximum(tmag)
    * last downward unity crossing of |T|
    let nn = length(tmag)
    let k = 1
    let iu = -1
    while k lt nn
      if tmag[k-1] ge 1
        if tmag[k] lt 1
          let iu = k
        end
      end
      let k = k + 1
    end
    let ugf_here = 0
    let pm_here = 0
    if iu gt 0
      let fr = real(frequency)
      let m1 = log10(tmag[iu-1])
      let m2 = log10(tmag[iu])
      let x = (0 - m1) / (m2 - m1)
      let ugf_here = 10^(log10(fr[iu-1]) + x * (log10(fr[iu]) - log10(fr[iu-1])))
      let ph_here = tph[iu-1] + x * (tph[iu] - tph[iu-1])
      let ph_w = ph_here - 360 * floor((ph_here + 180) / 360)
      let pm_here = 180 + ph_w
    end
    if iu gt 0
      if pm_here lt $pmmin
        set pmmin = "$&pm_here"
      end
    else
      set nocross = 1
    end
    if gain_here lt $gnmin
      set gnmin = "$&gain_here"
    end
  end
  set gh = "$&gain_here"
  set tmx = "$&tmax"
  set pmh = "$&pm_here"
  set ugh = "$&ugf_here"
  echo "state $state, out $vo V: op $oph, det-vref $err V, bias $bia uV, hold $ihs nA, OTA gain $gh dB, max T $tmx, pm $pmh deg, ugf $ugh Hz"
  if $vo = 1.5
    set ugmid = "$ugh"
    set pmmid = "$pmh"
  end
end
end
echo "op_ok = $okall"
if $okall = 1
  if $nocross = 0
    echo "pm_deg = $pmmin"
  end
  echo "gain_db = $gnmin"
  echo "ugf_hz = $ugmid"
  echo "pm_mid_deg = $pmmid"
end
.endc
.end
