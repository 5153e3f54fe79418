* Model bench CTIA open-loop sweep
* The CTIA alone with ctia_control, reset and precharge off, so Cint is open
* at DC and the OTA runs open loop. det is swept about vref through 1 kohm,
* with the choppers standing still in each state in turn, ph1 high
* (straight) and then ph2 high (crossed). The bias is a 5 uA sink, as in the
* ctia_ramp bench, and out carries the 10 pF of the low-pass's sampling
* capacitor, which has no effect at DC. Each sweep is written to a table of
* (sweep, value) pairs.
vsupply vdd 0 {vdd}

* Feed vref and det through their source impedances
vrefsrc vref_src 0 1.1
rref vref_src vref 1k
vin det_src vref_src 0
rdet det_src det 1k

* Sink 5 uA from ib, as bias_gen's mirror
iib ib_sink 0 5u
rib_out ib_sink 0 50meg
rib ib ib_sink 1k

* Hold the chopper phases
vp1 ph1_src 0 {vdd}
vp1b ph1b_src 0 0
vp2 ph2_src 0 0
vp2b ph2b_src 0 {vdd}
rph1 ph1_src ph1 500
rph1b ph1b_src ph1_b 500
rph2 ph2_src ph2 500
rph2b ph2b_src ph2_b 500

* Release reset and precharge
rrst 0 rst 500
rrstb vdd rst_b 500
rpre 0 pre 500

xctia det vref out cp ib ph1 ph1_b ph2 ph2_b rst rst_b vdd 0 ctia
xctia_control cp out vref rst pre vdd 0 ctia_control
xload out 0 cap_cmim w=81.6u l=81.6u

.control
set num_threads=1
* read the corner's supply
op
let supply_level = v(vdd)
set supply = "$&supply_level"
dc vin -3m 3m 2u
let input = v(det) - v(vref)
wrdata ctia_dc_straight.txt input v(out)
alter vp1 dc = 0
alter vp2b dc = 0
alter vp1b dc = $supply
alter vp2 dc = $supply
dc vin -3m 3m 2u
let input = v(det) - v(vref)
wrdata ctia_dc_crossed.txt input v(out)
echo "ctia_dc = done"
.endc
