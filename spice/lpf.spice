* Switched-capacitor low-pass
* The sampling capacitor takes the CTIA output while the sample phase is high
* and shares it with the hold capacitor while the transfer phase is high, which
* keeps the chopper's flip glitches out of the CDS. In calibration a parallel
* pair of gates holds both series paths closed, so the CDS follows the CTIA
* directly and the comparator sees the whole ramp at its strobe. A second pair
* does the same while the CDS is clamped, in the frame's reset period, so the
* hold capacitor reaches the CTIA's reset level before the clamp opens and no
* part of a frame's swing carries into the next.
.subckt lpf in out ph1 ph1_b ph2 ph2_b cal cal_b clamp clamp_b vdd vss

* Sample on ph1
* NMOS and PMOS of equal conductance near 1.1 V to halve the net injection
XMSN in ph1 sample vss sg13_hv_nmos w=2u l=0.5u
XMSP in ph1_b sample vdd sg13_hv_pmos w=6u l=0.5u

* Transfer on ph2
XMTN sample ph2 out vss sg13_hv_nmos w=2u l=0.5u
XMTP sample ph2_b out vdd sg13_hv_pmos w=6u l=0.5u

* Bypass both in calibration
XMBSN in cal sample vss sg13_hv_nmos w=2u l=0.5u
XMBSP in cal_b sample vdd sg13_hv_pmos w=6u l=0.5u
XMBTN sample cal out vss sg13_hv_nmos w=2u l=0.5u
XMBTP sample cal_b out vdd sg13_hv_pmos w=6u l=0.5u

* Bypass both while the CDS is clamped
XMCSN in clamp sample vss sg13_hv_nmos w=2u l=0.5u
XMCSP in clamp_b sample vdd sg13_hv_pmos w=6u l=0.5u
XMCTN sample clamp out vss sg13_hv_nmos w=2u l=0.5u
XMCTP sample clamp_b out vdd sg13_hv_pmos w=6u l=0.5u

* Set the capacitors
* 10 pF against about 3.5 pF at out (hold plus the CDS's C2 in series with its
* load) moves the output 75% of the way each period, so a frame ramp settles
* within a few periods of its start.
XCS sample vss cap_cmim w=81.6u l=81.6u
XCH out vss cap_cmim w=25.8u l=25.8u

* Wire load estimate
CWIRE sample vss 20f
.ends
