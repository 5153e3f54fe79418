* Model bench CTIA transimpedance
* The CTIA alone with ctia_control integrating, an AC current into det, and
* the choppers standing still in each state in turn. A noiseless 1e15 H
* inductor with a 0.4 V source from out to det closes the DC path across
* Cint, so out rests near 1.5 V, and it is open at the analysed frequencies.
* The transimpedance at 1 kHz is A / (1 + A) / (2 pi f Cint), with the
* parasitic capacitance at det, cp and out that the netlist carries.
vsupply vdd 0 {vdd}

* Feed vref through its source impedance
vrefsrc vref_src 0 1.1
rref vref_src vref 1k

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

* Inject the AC current and close the DC path
iinject 0 det dc 0 ac 1
vlevel out dc_path 0.4
ldc dc_path det 1e15

xctia det vref out cp ib ph1 ph1_b ph2 ph2_b rst rst_b vdd 0 ctia
xctia_control cp out vref rst pre vdd 0 ctia_control
xload out 0 cap_cmim w=81.6u l=81.6u

.control
set num_threads=1
* read the corner's supply
op
let supply_level = v(vdd)
set supply = "$&supply_level"
ac lin 1 1k 1k
let z = mag(v(out))
echo "transimpedance_straight = $&z"
alter vp1 dc = 0
alter vp2b dc = 0
alter vp1b dc = $supply
alter vp2 dc = $supply
ac lin 1 1k 1k
let z = mag(v(out))
echo "transimpedance_crossed = $&z"
.endc
