* Two-stage Miller buffer
* Follower of det: inp = det, inm = sense, out = force. PMOS input pair in its own well,
* low-voltage cascoded NMOS mirror, NMOS common-source second stage, Miller cap with a
* nulling resistor. The trim DAC injects at the cascode sources: trimp on the diode side
* (current in raises out - inp), trimn on the output side (current in lowers out - inp).
* Currents: ib 5 uA, cascode bias 2.5 uA, pair 2 x 20 uA, second stage 40 uA.
.subckt buffer inp inm out trimp trimn ib vdd vss
* take ib into a diode; gm/ID 8, L 2 for mirror accuracy
XMPB ib ib vdd vdd sg13_hv_pmos w=14u l=2u ng=2
* mirror tail 8x ib = 40 uA
XMPT tail ib vdd vdd sg13_hv_pmos w=112u l=2u ng=16
* set pair 0.012 mm2; larger Cgs on sense costs phase margin; well tied to tail
XM1 d1 inp tail tail sg13_hv_pmos w=1000u l=6u ng=20
XM2 d2 inm tail tail sg13_hv_pmos w=1000u l=6u ng=20
* cascode mirror for first-stage gain with the 16.7 kohm load
XM3C d2 vcn trimp vss sg13_hv_nmos w=16u l=1u ng=2
XM4C d1 vcn trimn vss sg13_hv_nmos w=16u l=1u ng=2
* mirror pair current; gm/ID 5, L 8 for low 1/f and low gm
XM3 trimp d2 vss vss sg13_hv_nmos w=22u l=8u ng=2
XM4 trimn d2 vss vss sg13_hv_nmos w=22u l=8u ng=2
* bias cascode gates; 2.5 uA into a long diode, about Vgs + 0.35 V
XMPC vcn ib vdd vdd sg13_hv_pmos w=7u l=2u
XMNC vcn vcn vss vss sg13_hv_nmos w=0.95u l=8u
* drive output; gm/ID 10 for the second pole; cascode gain keeps systematic offset small
XM6 out d1 vss vss sg13_hv_nmos w=48u l=2u ng=6
* source second stage 8x ib = 40 uA
XMP7 out ib vdd vdd sg13_hv_pmos w=112u l=2u ng=16
* compensate with Miller cap and nulling resistor
XRZ out cz vss rppd w=1u l=28u
XCC cz d1 cap_cmim w=80u l=80u
* wire load estimate
C1 d1 vss 10f
C2 tail vss 10f
.ends buffer
