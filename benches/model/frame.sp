* Model bench transistor frame
* The CTIA with its buffer, detector and ripple, from benches/frame/circuit.sp
* and the bench phases, without the CDS and the comparator. The low-pass stays
* as the CTIA's load. The ramp takes the frame bench's windows, 31 whole
* periods apart.
.param iphoto=0 dark=0.76n
iphoto det det_far pwl(0 0 10u {iphoto})

* Sink the comparator's bias into 10 kohm
rcmp_bias vdd ib_cmp 10k

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(integrator)
tran 20n 820u 0 100n
rusage totcputime
meas tran ramp_start avg v(integrator) from=38.5u to=43.5u
meas tran ramp_end avg v(integrator) from=813.5u to=818.5u
let frame_ramp = ramp_end - ramp_start
echo "frame_ramp = $&frame_ramp"
.endc
