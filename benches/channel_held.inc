* Channel with its logic outputs held low
* The analog core with each line that the logic drives held at 0 V by a
* source through 500 ohm in place of its bridge, for the supply-ramp test.
.subckt channel det det_far vref out clk rst_n cal_done out_valid trim0 trim1 trim2 trim3 trim4 trim5
+ test_load test_code0 test_code1 test_code2 test_code3 test_code4 test_code5 vdd vddl vss

XCORE det det_far vref out integrator clk cmp trim0 trim1 trim2 trim3 trim4 trim5 half cal
+ ctia_rst ctia_pre cds_track cds_clamp strobe vdd vddl vss channel_core

* Hold the logic outputs low
vlow low vss 0
RTRIM5 low trim5 500
RTRIM4 low trim4 500
RTRIM3 low trim3 500
RTRIM2 low trim2 500
RTRIM1 low trim1 500
RTRIM0 low trim0 500
RHALF low half 500
RCAL low cal 500
RRST low ctia_rst 500
RPRE low ctia_pre 500
RTRACK low cds_track 500
RCLAMP low cds_clamp 500
RSTROBE low strobe 500
RDONE low cal_done 500
RVALID low out_valid 500

* Load the comparator as the logic's input does
CCMP cmp vss 5f
.ends
