* level_up bench: delay and flip check
* Input from a VDDL-level source through 500 ohm with 5 ns edges; each output loaded
* with 50 fF (gates of the switches it drives plus wire). No supply ripple: a logic
* delay check, the ripple does not bear on it.
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vsrc src 0 pulse(0 {vddl} 100n 5n 5n 495n 1u)
Rsrc src in 500
Xdut in out out_b vddl vdd 0 level_up
Cout out 0 50f
Coutb out_b 0 50f
.tran 0.05n 1.1u
.control
set num_threads=1
run
let vl = v(vddl)[0]/2
let vh = v(vdd)[0]/2
meas tran d_or TRIG v(in) VAL=$&vl RISE=1 TARG v(out) VAL=$&vh RISE=1
meas tran d_of TRIG v(in) VAL=$&vl FALL=1 TARG v(out) VAL=$&vh FALL=1
meas tran d_br TRIG v(in) VAL=$&vl FALL=1 TARG v(out_b) VAL=$&vh RISE=1
meas tran d_bf TRIG v(in) VAL=$&vl RISE=1 TARG v(out_b) VAL=$&vh FALL=1
meas tran hi_out FIND v(out) AT=550n
meas tran lo_out FIND v(out) AT=1.05u
meas tran hi_outb FIND v(out_b) AT=1.05u
meas tran lo_outb FIND v(out_b) AT=550n
let vd = v(vdd)[0]
let ok = (d_or gt 0) & (d_of gt 0) & (d_br gt 0) & (d_bf gt 0)
let ok = ok & (hi_out gt 0.9*vd) & (lo_out lt 0.1*vd) & (hi_outb gt 0.9*vd) & (lo_outb lt 0.1*vd)
let worst = 1e9*max(max(d_or, d_of), max(d_br, d_bf))
if ok
  echo "delay_ns = $&worst"
  echo "flips = 1"
else
  echo "delay_ns = 1000"
  echo "flips = 0"
end
.endc
.end
