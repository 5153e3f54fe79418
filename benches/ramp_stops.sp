Supply ramp of the start-up circuit
* The first 8 us of the startup bench, which once stopped with a step too
* small on most slow_cold mismatch seeds. make ramp-stops runs it with the
* logic and with benches/ramp_stops_held.sp, the logic's outputs held low.
.param ripple_delay=0.9u ripple_length=1u release_time=20u
.include $ROOT/benches/startup_circuit.inc
.include $ROOT/benches/ramp_control.inc
.end
