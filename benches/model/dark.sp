* Model bench dark run
* The circuit of the model bench's frame in the dark, for four periods after
* the release. Its ramp, from the average over 38.5 to 43.5 us to the same
* window 100 us later, gives the bias that the chopped buffer leaves across
* the detector with the choppers and the ripple running.
.param iphoto=0 dark=0.76n
iphoto det det_far pwl(0 0 10u {iphoto})

* Sink the comparator's bias into 10 kohm
rcmp_bias vdd ib_cmp 10k

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(integrator)
tran 20n 145u 0 100n
rusage totcputime
meas tran ramp_start avg v(integrator) from=38.5u to=43.5u
meas tran ramp_end avg v(integrator) from=138.5u to=143.5u
let dark_ramp = ramp_end - ramp_start
echo "dark_ramp = $&dark_ramp"
.endc
