* Zero-bias readout channel

.subckt channel det det_far vref out clk rst_n cal_done out_valid trim0 trim1 trim2 trim3 trim4 trim5
+ test_load test_code0 test_code1 test_code2 test_code3 test_code4 test_code5 vdd vddl vss

XCORE det det_far vref out integrator clk cmp trim0 trim1 trim2 trim3 trim4 trim5 half cal
+ ctia_rst ctia_pre cds_track cds_clamp strobe vdd vddl vss channel_core

* Read the logic inputs
* The first node of each vector is its most significant bit.
AREAD [clk rst_n cmp test_load test_code5 test_code4 test_code3 test_code2 test_code1 test_code0]
+ [d_clk d_rst_n d_cmp d_test_load d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] read_bridge
.model read_bridge adc_bridge(in_low={0.3*vddl} in_high={0.7*vddl} rise_delay=2n fall_delay=2n)

* Run the control logic
ALOGIC [d_clk d_rst_n d_cmp d_test_load d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half d_cal d_ctia_rst d_ctia_pre d_cds_track
+ d_cds_clamp d_strobe d_cal_done d_out_valid] null logic_model
.model logic_model d_cosim simulation="$ROOT/build/cosim/channel_logic.so"

* Drive the logic outputs
AWRITE [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half d_cal d_ctia_rst d_ctia_pre d_cds_track
+ d_cds_clamp d_strobe d_cal_done d_out_valid]
+ [a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_half a_cal a_ctia_rst a_ctia_pre a_cds_track
+ a_cds_clamp a_strobe a_cal_done a_out_valid] write_bridge
.model write_bridge dac_bridge(out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=5n t_fall=5n)
RTRIM5 a_trim5 trim5 500
RTRIM4 a_trim4 trim4 500
RTRIM3 a_trim3 trim3 500
RTRIM2 a_trim2 trim2 500
RTRIM1 a_trim1 trim1 500
RTRIM0 a_trim0 trim0 500
RHALF a_half half 500
RCAL a_cal cal 500
RRST a_ctia_rst ctia_rst 500
RPRE a_ctia_pre ctia_pre 500
RTRACK a_cds_track cds_track 500
RCLAMP a_cds_clamp cds_clamp 500
RSTROBE a_strobe strobe 500
RDONE a_cal_done cal_done 500
RVALID a_out_valid out_valid 500
.ends
