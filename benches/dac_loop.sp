* dac_loop bench: loop gain of the trim DAC's reference loop
* The OTA and the NMOS follower force vref across R_u. The DAC ties the OTA's feedback input
* fb to vr inside its own subcircuit, so this bench takes the DAC's two parts from the block's
* file, trim_dac_reference and trim_dac_array, wires them as the DAC does, and breaks the loop
* at fb by Tian's method (voltage then current injection) between vr and fb.
* Real loads: the reference diode and the binary array at code 100000 with half low, each line
* through level_up from vddl or ground through 500 ohm, steering into the buffer's trim inputs.
* The buffer follows det, forces det_far through cal_switch in frame mode and senses det_far;
* det is held at 1.1 V through 1 kohm, standing in for the CTIA's virtual ground, which the
* reference loop does not see. The buffer's chopper stands still in each state in turn, its
* phases from bench sources through 500 ohm: ph1 high (straight), then ph2 high (crossed).
* pm_deg is the smaller of the two margins. Bias from bias_gen, vref 1.1 V through 1 kohm.
* AC bench: no supply ripple, it does not bear on the loop gain.
.include $ROOT/spice/trim_dac.spice

vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}
* chip vref through 1 kohm
vrefsrc vrs 0 1.1
rref vrs vref 1k
* bias every block; the CTIA's and the comparator's sinks draw from vdd through 10 kohm
xbias vdd 0 ib_ctia ib_buf ib_dac ib_cmp ib_lpf bias_gen
rctia vdd ib_ctia 10k
rcmp vdd ib_cmp 10k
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
* reference loop, broken at fb
xref vref fb vr pd ib_dac vdd 0 trim_dac_reference
xarr b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b half half_b trimp trimn pd vdd 0 trim_dac_array
* next stage: the buffer following det
vdetsrc dsrc 0 1.1
rdet1 dsrc det 1k
* chopper phases: bench sources through 500 ohm
vp1 sp1 0 {vdd}
vp1b sp1b 0 0
vp2 sp2 0 0
vp2b sp2b 0 {vdd}
rp1 sp1 ph1 500
rp1b sp1b ph1_b 500
rp2 sp2 ph2 500
rp2b sp2b ph2_b 500
xbuf det sense force trimp trimn ib_buf ph1 ph1_b ph2 ph2_b vdd 0 buffer
xcal force sense det_far det cal cal_b vdd 0 cal_switch
* detector
cdet det_far det 6.1p
rdet det_far det 16.7k
* Tian probe between vr and the OTA's feedback input fb
va vr j 0
vinj k j dc 0 ac 0
vb k fb 0
iinj 0 j dc 0 ac 0

.control
set num_threads=1
* read the corner's supply
op
let vdv = v(vdd)
set vds = "$&vdv"
set pm_low = 1000
set states = 0
foreach hi 1 0
  * hold the chopper state
  let vhv = $hi * $vds
  let vlv = (1 - $hi) * $vds
  set vh = "$&vhv"
  set vl = "$&vlv"
  alter vp1 dc = $vh
  alter vp2b dc = $vh
  alter vp1b dc = $vl
  alter vp2 dc = $vl
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 0
  op
  * operating point: vr at vref, pair, follower and mirror saturated, code and cal at their levels
  let vd = v(vdd)
  let vr_err = v(vr) - v(vref)
  let ok = (abs(vr_err) lt 10m) & (v(xref.og) - v(vr) gt 0.3) & (v(pd) - v(vr) gt 0.3)
  let ok = ok & (v(xref.tail) gt 0.1) & (vd - v(xref.og) gt 0.2) & (vd - v(pd) gt 0.3)
  let ok = ok & (abs(v(ph1) - $vh) lt 0.1) & (abs(v(ph2) - $vl) lt 0.1)
  let ok = ok & (vd - v(b5) lt 0.3) & (v(b0) lt 0.3) & (v(half) lt 0.3) & (v(cal) lt 0.3)
  let vr_mv = vr_err * 1e3
  let og_v = v(xref.og)
  let pd_v = v(pd)
  let tail_v = v(xref.tail)
  echo "op_ok = $&ok"
  echo "op_vr_mv = $&vr_mv"
  echo "op_og_v = $&og_v"
  echo "op_pd_v = $&pd_v"
  echo "op_tail_v = $&tail_v"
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
    let ugf = -1
    meas ac ugf WHEN mag=1 FALL=LAST
    meas ac phu FIND ph AT=ugf
    meas ac gain_db FIND gdb AT=1
    if ugf gt 0
      let pm = 180 + phu
      let pm = pm - 360 * floor(pm / 360)
      echo "pm_state_deg = $&pm"
      let count = $states + 1
      set states = "$&count"
      if pm lt $pm_low
        set pm_low = "$&pm"
      end
    end
  end
end
* smaller margin of the two states; a state that gave none leaves no figure
if $states eq 2
  echo "pm_deg = $pm_low"
end
.endc
.end
