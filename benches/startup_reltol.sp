Start-up with reltol 3e-4
* The startup bench's circuit with a looser tolerance, through the supply
* ramp and the first calibration steps, where the chopper flips once stopped
* the run with a step too small. It prints how far the run got.
.param ripple_phase=0 ripple_period=1u release_at=20u
.param ripple_degrees={ripple_phase}
.param ripple_delay={0.9u + ripple_degrees / 360 * 1u}
.param ripple_length={ripple_period}
.param release_time={release_at}
.include $ROOT/benches/startup_circuit.inc
* Use the startup bench's options but the tolerance.
.option method=gear reltol=3e-4 cshunt=1e-15 chgtol=1e-16
.control
set num_threads=1
set xtrtol=7
save v(det) v(vref)
tran 20n 120u 0 100n
rusage totcputime
let reached_us = time[length(time) - 1] * 1e6
print reached_us
.endc
.end
