* Supply-ramp run and its report
* Print how far the run got, so a stop gives a value below 8 us.
* Use the startup bench's options.
.option method=gear reltol=1e-4 cshunt=1e-15 chgtol=1e-16
.control
set num_threads=1
set xtrtol=7
save v(det) v(vref)
tran 20n 8u 0 100n
rusage totcputime
let reached_us = time[length(time) - 1] * 1e6
print reached_us
.endc
