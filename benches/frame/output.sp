* Frame bench output stage
* The CDS after the low-pass of benches/frame/circuit.sp, and the comparator
* on out as in spice/channel_core.spice.

* Wire the output stage
xcds lpf_out out vref track track_b clamp clamp_b ph2 ph2_b vdd 0 cds
xcmp out vref strobe cmp ib_cmp cal cal_b vdd vddl 0 comparator

* Load the outputs with the next stages
xload out 0 cap_cmim w=36.5u l=36.5u
ccmp cmp 0 10f
