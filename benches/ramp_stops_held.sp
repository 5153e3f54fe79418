Supply ramp of the start-up circuit, logic held low
.param ripple_delay=0.9u ripple_length=1u release_time=20u
.include $ROOT/spice/channel_core.spice
.include $ROOT/benches/channel_held.inc
.include $ROOT/benches/startup_surroundings.inc
.include $ROOT/benches/ramp_control.inc
.end
