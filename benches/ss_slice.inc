* Integrating channel slice for the small-signal benches
* The blocks that set det, det_far and the integrator at DC and small signal, wired as in
* spice/channel_core.spice: bias_gen, ctia, the chopped buffer, trim_dac at code 100000 with
* half low, cal_switch in frame mode, and level_up for every trim and cal line. Not channel_core
* itself, whose operating point does not converge (LPF and CDS hold nodes have no DC path).
* Chopper phases and ctia_rst/ctia_pre come static from the hi and lo nets through 500 ohm;
* the trim and cal lines from vddl or ground through 500 ohm. The parameter state picks the
* chopper state of the CTIA and the buffer: 1 (default) holds ph1 high (straight), 2 holds ph2
* high (crossed). Each phase line has a 500 ohm path to its level and a 1e12 ohm one to the
* other, so a loop bench can run both states with alterparam ss_slice state=2 and reset.
* The buffer output bufo and the cal_switch port force are separate ports so that a loop
* bench can put a probe between them; the other benches join them.
.subckt ss_slice det det_far vrefc vrefd out bufo force hi lo vddl vdd state=1
* bias every block; ib_cmp is left open, the comparator is not in the slice
xbias vdd 0 ib_ctia ib_buf ib_dac ib_cmp ib_lpf bias_gen
* hold the chopper state, integrate (rst and pre low)
rp1 hi ph1 {state == 1 ? 500 : 1e12}
rp1x lo ph1 {state == 1 ? 1e12 : 500}
rp1b lo ph1_b {state == 1 ? 500 : 1e12}
rp1bx hi ph1_b {state == 1 ? 1e12 : 500}
rp2 lo ph2 {state == 1 ? 500 : 1e12}
rp2x hi ph2 {state == 1 ? 1e12 : 500}
rp2b hi ph2_b {state == 1 ? 500 : 1e12}
rp2bx lo ph2_b {state == 1 ? 1e12 : 500}
rrs lo rst 500
rrsb hi rst_b 500
rpr lo pre 500
xctia det vrefc out cp ib_ctia ph1 ph1_b ph2 ph2_b rst rst_b vdd 0 ctia
xctia_control cp out vrefc rst pre vdd 0 ctia_control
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
xdac b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b half half_b trimp trimn vrefd ib_dac vdd 0 trim_dac
* follow det onto det_far
xbuf det sense bufo trimp trimn ib_buf ph1 ph1_b ph2 ph2_b vdd 0 buffer
xcal force sense det_far det cal cal_b vdd 0 cal_switch
* wire load estimate, as channel_core
cwdet det 0 30f
* wire load estimate
cwfar det_far 0 30f
* wire load estimate
cwsense sense 0 20f
* wire load estimate
cwout out 0 30f
.ends ss_slice
