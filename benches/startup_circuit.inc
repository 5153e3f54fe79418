* Start-up bench circuit
* The whole channel with its logic, from a 10 us supply ramp, through the
* power-up calibration, to one chopper period of dark frames. The supplies are
* valid at 10 us and rst_n rises at release_time, by default 20 us, 100 ns
* after a rising clk edge, which is the slowest release phase. The 1 MHz ripple
* is locked to clk, at the phase that ripple_delay gives, and ripple_length
* unlocks it for the crossings.

.include $ROOT/spice/channel_core.spice
.include $ROOT/spice/channel.spice

.include $ROOT/benches/startup_surroundings.inc
