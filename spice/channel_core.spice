* Channel analog core
.subckt channel_core det det_far vref out integrator clk cmp trim0 trim1 trim2 trim3 trim4 trim5 half cal
+ ctia_rst ctia_pre cds_track cds_clamp strobe vdd vddl vss

* Bias every block
XBIAS vdd vss ib_ctia ib_buf ib_dac ib_cmp ib_lpf bias_gen

* Make the chopper phases, the buffer's about 1.4 us after the CTIA's
XCLOCK clk ph1 ph1_b ph2 ph2_b bph1 bph1_b bph2 bph2_b vdd vddl vss clkgen

* Shift the control lines up
XUP0 trim0 b0 b0_b vddl vdd vss level_up
XUP1 trim1 b1 b1_b vddl vdd vss level_up
XUP2 trim2 b2 b2_b vddl vdd vss level_up
XUP3 trim3 b3 b3_b vddl vdd vss level_up
XUP4 trim4 b4 b4_b vddl vdd vss level_up
XUP5 trim5 b5 b5_b vddl vdd vss level_up
XUPHALF half half_h half_hb vddl vdd vss level_up
XUPCAL cal cal_h cal_hb vddl vdd vss level_up
XUPRST ctia_rst rst_h rst_hb vddl vdd vss level_up
XUPPRE ctia_pre pre_h pre_hb vddl vdd vss level_up
XUPTRACK cds_track track_h track_hb vddl vdd vss level_up
XUPCLAMP cds_clamp clamp_h clamp_hb vddl vdd vss level_up
XUPSTROBE strobe strobe_h strobe_hb vddl vdd vss level_up

* Integrate the detector current
XCTIA det vref integrator cp ib_ctia ph1 ph1_b ph2 ph2_b rst_h rst_hb vdd vss ctia
XCTIA_CONTROL cp integrator vref rst_h pre_h vdd vss ctia_control

* Filter and double-sample the output
* The transfer phase (ph2, clk low) spans the rising clk edge, so that
* both CDS samples read a settled hold capacitor.
XLPF integrator lpf_out ph1 ph1_b ph2 ph2_b cal_h cal_hb pre_h pre_hb clamp_h ib_lpf vdd vss lpf
XCDS lpf_out out vref track_h track_hb clamp_h clamp_hb ph2 ph2_b vdd vss cds

* Compare the CDS output with vref
XCMP out vref strobe_h cmp ib_cmp cal_h cal_hb vdd vddl vss comparator

* Hold the detector's far terminal at det
XBUF det sense force trimp trimn ib_buf bph1 bph1_b bph2 bph2_b vdd vss buffer
XDAC b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b half_h half_hb trimp trimn vref ib_dac vdd vss trim_dac
XCAL force sense det_far det cal_h cal_hb vdd vss cal_switch

* Wire load estimate
* vref runs to the CTIA, the CDS, the comparator and the trim DAC, the
* longest analog route of the channel.
CWREF vref vss 100f
CWDET det vss 30f
CWFAR det_far vss 30f
CWSENSE sense vss 20f
CWOUT integrator vss 30f
.ends
