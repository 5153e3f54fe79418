* Level shifter 1.2 V to 3.3 V

.subckt level_up in out out_b vddl vdd vss
* invert input on vddl
XNI inb in vss vss sg13_hv_nmos w=2u l=0.45u
XPI inb in vddl vddl sg13_hv_pmos w=4u l=0.45u
* pull down strongly; wide NMOS for vddl 1.08 V
XN1 xb in vss vss sg13_hv_nmos w=8u l=0.45u
XN2 x inb vss vss sg13_hv_nmos w=8u l=0.45u
* hold latch weakly; long PMOS so NMOS wins
XP1 xb x vdd vdd sg13_hv_pmos w=0.5u l=2u
XP2 x xb vdd vdd sg13_hv_pmos w=0.5u l=2u
* drive outputs at vdd
XNO out xb vss vss sg13_hv_nmos w=2u l=0.45u
XPO out xb vdd vdd sg13_hv_pmos w=4u l=0.45u
XNOB out_b x vss vss sg13_hv_nmos w=2u l=0.45u
XPOB out_b x vdd vdd sg13_hv_pmos w=4u l=0.45u
.ends level_up
