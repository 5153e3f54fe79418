* Model bench comparator offset and kick
* The comparator alone with its bias from bias_gen, its input selected as in
* calibration. inp is a 17 pF floating node, as the CDS output, charged by a
* bench switch to vref + delta until 2 us before each strobe. delta steps from
* -2 to +2 mV in 0.2 mV, one step each strobe, and strobe k rises at
* 5 + 10k us for 5 us. inm is vref, 1.1 V through 1 kohm with 20 pF. The
* decision of each strobe is read 2 us after it rises, and the kick is the
* largest move of inp within 1 us of a rising strobe.
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* Bias from the bias generator
* Unused outputs sink into vdd.
xbias vdd 0 vdd vdd vdd ib_cmp vdd bias_gen

* Drive strobe through 500 ohm
vstrobe strobe_source 0 pulse(0 {vdd} 5u 10n 10n 4.99u 10u)
rstrobe strobe_source strobe 500

* Charge inp through a 1 kohm switch
* The level moves while the switch is open, and the switch closes for 1 us
* from 3 us before each strobe rises.
bplus plus_source 0 v = 1.1 - 2m + 0.2m * floor((time + 1u) / 10u)
vhold hold 0 pulse(0 1 2u 10n 10n 0.98u 10u)
splus plus_source inp hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.2 ron=1k roff=1e13
xcplus inp 0 cap_cmim w=106.5u l=106.5u

* Drive inm as vref through 1 kohm
vminus minus_source 0 1.1
rminus minus_source inm 1k
xcminus inm 0 cap_cmim w=115.5u l=115.5u

* Select the input, as in calibration
rcal vdd cal 500
rcalb 0 cal_b 500

xdut inp inm strobe out ib_cmp cal cal_b vdd vddl 0 comparator
cout out 0 20f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(inp) v(inm) v(out) v(vddl) v(strobe)
tran 10n 212u 0 50n
let difference = v(inp) - v(inm)
let level = v(out) / v(vddl)
let strobe_index = 0
while strobe_index < 21
  let rise = 5u + 10u * strobe_index
  meas tran before find difference at = $&rise
  let read = rise + 2u
  meas tran decision find level at = $&read
  let after = rise + 1u
  meas tran highest max v(inp) from = $&rise to = $&after
  meas tran lowest min v(inp) from = $&rise to = $&after
  let start = rise - 10n
  meas tran resting find v(inp) at = $&start
  let kick = max(abs(highest - resting), abs(lowest - resting))
  echo "strobe $&strobe_index: $&before $&decision $&kick"
  let strobe_index = strobe_index + 1
end
echo "comparator = done"
.endc
