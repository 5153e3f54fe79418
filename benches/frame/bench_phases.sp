* Frame bench phases
* The chopper phases from bench sources with 10 ns edges through 500 ohm,
* flipping 300 ns after each clk edge with a 40 ns gap, and the buffer's
* 1.8 us after the edge, as clkgen does.

* Drive the chopper phases
* clk would rise at 12.5 us and every 25 us after, so E1 is a rising edge.
* ph1 is high (straight) while clk is high, ph2 while it is low; the outgoing
* pair turns off 20 ns before each flip at 12.8 us + k 12.5 us and the
* incoming pair turns on 20 ns after it.
vph1 ph1_src 0 pulse(0 {vdd} 12.82u 10n 10n 12.45u 25u)
vph1b ph1b_src 0 pulse({vdd} 0 12.82u 10n 10n 12.45u 25u)
vph2 ph2_src 0 pulse({vdd} 0 12.78u 10n 10n 12.53u 25u)
vph2b ph2b_src 0 pulse(0 {vdd} 12.78u 10n 10n 12.53u 25u)
rph1 ph1_src ph1 500
rph1b ph1b_src ph1_b 500
rph2 ph2_src ph2 500
rph2b ph2b_src ph2_b 500

* Drive the buffer's phases
* They flip at 14.3 us + k 12.5 us, 1.5 us after the CTIA's.
vbph1 bph1_src 0 pulse(0 {vdd} 14.32u 10n 10n 12.45u 25u)
vbph1b bph1b_src 0 pulse({vdd} 0 14.32u 10n 10n 12.45u 25u)
vbph2 bph2_src 0 pulse({vdd} 0 14.28u 10n 10n 12.53u 25u)
vbph2b bph2b_src 0 pulse(0 {vdd} 14.28u 10n 10n 12.53u 25u)
rbph1 bph1_src bph1 500
rbph1b bph1b_src bph1_b 500
rbph2 bph2_src bph2 500
rbph2b bph2b_src bph2_b 500
