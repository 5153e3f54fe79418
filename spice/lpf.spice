* Switched-capacitor low-pass
.subckt lpf in out ph1 ph1_b ph2 ph2_b cal cal_b pre pre_b clamp ib vdd vss

* Slow the sample
* Every supply ripple edge puts a spike of about 20 mV for 150 ns on the CTIA
* output. With 100 kohm the sample settles in about 1 us, far inside ph1, and
* a spike at the instant ph1 opens no longer lands on the sample whole.
* w 0.5u l 192u: 100 kohm, 1 us with the sampling capacitor
XRS in slowed vss rppd w=0.5u l=192u

* Open the sampling path in the frame reset
* It sits on the CTIA side of the sampling gates, which are open when pre
* rises and falls, so its injection lands on the CTIA output and never on the
* sampling capacitor while the CDS takes its hold.
* Same size as the sampling gates
XMGN slowed pre_b gated vss sg13_hv_nmos w=2u l=0.5u
XMGP slowed pre gated vdd sg13_hv_pmos w=6u l=0.5u

* Sample on ph1
* NMOS and PMOS of equal conductance near 1.1 V to halve the net injection
XMSN gated ph1 sample vss sg13_hv_nmos w=2u l=0.5u
XMSP gated ph1_b sample vdd sg13_hv_pmos w=6u l=0.5u

* Transfer on ph2
XMTN sample ph2 out vss sg13_hv_nmos w=2u l=0.5u
XMTP sample ph2_b out vdd sg13_hv_pmos w=6u l=0.5u

* Bypass both in calibration
XMBSN in cal sample vss sg13_hv_nmos w=2u l=0.5u
XMBSP in cal_b sample vdd sg13_hv_pmos w=6u l=0.5u
XMBTN sample cal out vss sg13_hv_nmos w=2u l=0.5u
XMBTP sample cal_b out vdd sg13_hv_pmos w=6u l=0.5u

* Return both capacitors to the level while pre and clamp
* pre is high only in frames, so calibration keeps its bypass alone. No gate
* on the capacitors moves when the CDS takes its hold at the start of the
* reset period. The level is near 0.8 V, so NMOS gates pass it with 2.5 V of
* overdrive.
* W 4u: 11.5 pF settles through about 1 kohm in tens of ns
XMRS sample clamp reset vss sg13_hv_nmos w=4u l=0.5u
XMRH out clamp reset vss sg13_hv_nmos w=4u l=0.5u
XMRC reset pre level vss sg13_hv_nmos w=4u l=0.5u

* Drive the level
* A diode at 5 uA sits within 0.1 V of the precharge level at every corner,
* so the first sample of a frame moves the CTIA output little. Its current
* comes from the bias generator, not from vdd through a resistor, so the
* level carries no supply ripple.
* W 8u L 4u: take ib into diode; long L for the mirror's output resistance
XMLD ib ib vdd vdd sg13_hv_pmos w=8u l=4u
* W 8u L 4u: copy 5 uA into the level
XMLS level ib vdd vdd sg13_hv_pmos w=8u l=4u
* W 4u L 2u: 0.82 V at 5 uA at typical, 0.74 to 0.89 V over the corners
XMLN level level vss vss sg13_hv_nmos w=4u l=2u

* Set the capacitors
* 10 pF against about 3.5 pF at out (hold plus the CDS's C2 in series with its
* load) moves the output 75% of the way each period, so a frame ramp settles
* within a few periods of its start.
XCS sample vss cap_cmim w=81.6u l=81.6u
XCH out vss cap_cmim w=25.8u l=25.8u

* Wire load estimate
CWIRE sample vss 20f
.ends
