* Start-up bench surroundings
* The including deck sets ripple_delay, ripple_length and release_time, and
* defines the subcircuit channel.

* Ramp the supplies, ripple on vdd
vsupply vdd_ramp 0 pwl(0 0 10u {vdd})
vripple vdd vdd_ramp pulse(-0.025 0.025 {ripple_delay} 10n 10n {ripple_length / 2 - 10n} {ripple_length})
vlogic vddl 0 pwl(0 0 10u {vddl})

* Feed vref, clk and rst_n through their source impedances
* clk falls at 7.4 us and rises at 19.9 us, then every 25 us.
vrefsrc vref_src 0 pwl(0 0 10u 1.1)
rref vref_src vref 1k
vclk clk_src 0 pulse({vddl} 0 7.4u 5n 5n 12.495u 25u)
rclk clk_src clk 500
vreset reset_src 0 pwl(0 0 {release_time} 0 {release_time + 5n} {vddl})
rreset reset_src rst_n 500
rtestload test_load 0 500
rtest0 test_code0 0 500
rtest1 test_code1 0 500
rtest2 test_code2 0 500
rtest3 test_code3 0 500
rtest4 test_code4 0 500
rtest5 test_code5 0 500

* Model the detector, dark
rdet det_far det 16.7k
cdet det_far det 6.1p
idark det det_far 0.76n

* Load the outputs with the next stages
xload out 0 cap_cmim w=36.5u l=36.5u
cdone cal_done 0 10f
cvalid out_valid 0 10f
ctrim0 trim0 0 10f
ctrim1 trim1 0 10f
ctrim2 trim2 0 10f
ctrim3 trim3 0 10f
ctrim4 trim4 0 10f
ctrim5 trim5 0 10f

XCHAN det det_far vref out clk rst_n cal_done out_valid trim0 trim1 trim2 trim3 trim4 trim5
+ test_load test_code0 test_code1 test_code2 test_code3 test_code4 test_code5 vdd vddl 0 channel

