* Frame bench circuit
* The signal path with the frame controls driven from the bench, and the trim
* sources written by the frame script. Every run starts from a 10 us supply
* ramp with the CTIA precharged and the CDS clamped, since the DC operating
* point of the whole core does not converge from scratch. E1 at 62.5 us
* releases both, and E33 = E1 + 800 us ends the frame with the CDS holding out.
.param iphoto=0 ripple_delay=12.5u release=62.5u

* Ramp the supplies, ripple locked to clk
vsupply vdd_ramp 0 pwl(0 0 10u {vdd})
vripple vdd vdd_ramp pulse(-0.025 0.025 {ripple_delay} 10n 10n 490n 1u)
vlogic vddl 0 pwl(0 0 10u {vddl})

* Feed vref and clk through their source impedances
vrefsrc vref_src 0 pwl(0 0 10u 1.1)
rref vref_src vref 1k
vclk clk_src 0 pulse(0 {vddl} 12.5u 5n 5n 12.495u 25u)
rclk clk_src clk 500

* Drive the frame controls
* The controls hold their levels from the start, as the logic's outputs do
* while the supplies ramp.
vhalf half_src 0 0
vcal cal_src 0 0
vrst rst_src 0 pwl(0 {vddl} {release} {vddl} {release + 5n} 0)
vpre pre_src 0 pwl(0 {vddl} {release} {vddl} {release + 5n} 0)
vtrack track_src 0 pwl(0 {vddl} {release + 800u} {vddl} {release + 800.005u} 0)
vclamp clamp_src 0 pwl(0 {vddl} {release} {vddl} {release + 5n} 0)
vstrobe strobe_src 0 0
rhalf half_src half 500
rcal cal_src cal 500
rrst rst_src ctia_rst 500
rpre pre_src ctia_pre 500
rtrack track_src cds_track 500
rclamp clamp_src cds_clamp 500
rstrobe strobe_src strobe 500
rb0 b0_src trim0 500
rb1 b1_src trim1 500
rb2 b2_src trim2 500
rb3 b3_src trim3 500
rb4 b4_src trim4 500
rb5 b5_src trim5 500

* Model the detector, its currents rising with the supply
rdet det_far det 16.7k
cdet det_far det 6.1p
idark det det_far pwl(0 0 10u 0.76n)
iphoto det det_far pwl(0 0 10u {iphoto})

* Load the outputs with the next stages
xload out 0 cap_cmim w=36.5u l=36.5u
ccmp cmp 0 10f

XCHAN det det_far vref out integrator clk cmp trim0 trim1 trim2 trim3 trim4 trim5 half cal
+ ctia_rst ctia_pre cds_track cds_clamp strobe vdd vddl 0 channel_core

* Charge a reference capacitor over the output range
* A 14 pF cap_cmim as the kit gives it at this corner, ramped from 0.8 to
* 2.4 V over the frame, so its current gives its capacitance.
vcapref cap_top 0 pwl(0 0.8 {release} 0.8 {release + 800u} 2.4)
xcapref cap_top 0 cap_cmim w=96.6u l=96.6u
