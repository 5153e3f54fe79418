* Chopper CTIA
.subckt ctia det vref out ib ph1 ph1_b ph2 ph2_b rst rst_b pre pre_b vdd vss

* bias from ib (5 uA sink)
* take ib into diode; L 2u for matching
xmb1 ib ib vdd vdd sg13_hv_pmos w=24u l=2u ng=2
* mirror 5 uA for nbias
xmb2 nbias ib vdd vdd sg13_hv_pmos w=24u l=2u ng=2
* set sink gate; copy of sink density
xmb3 nbias nbias vss vss sg13_hv_nmos w=36u l=3u ng=2
* mirror 5 uA for ncasc
xmb4 ncasc ib vdd vdd sg13_hv_pmos w=24u l=2u ng=2
* copy cascode density; Vgs of mn2
xmb5 ncasc ncasc nx vss sg13_hv_nmos w=60u l=2u ng=6
* set folding node near 0.17 V; triode device
xmb6 nx ncasc vss vss sg13_hv_nmos w=3.8u l=2u
* sink 5 uA for pcasc
xmb7 pcasc nbias vss vss sg13_hv_nmos w=36u l=3u ng=2
* set PMOS source node near vdd-0.2; narrow triode device
xmb8 px pcasc vdd vdd sg13_hv_pmos w=6u l=2u
* copy PMOS cascode density
xmb9 pcasc pcasc px vdd sg13_hv_pmos w=40u l=1u ng=4

* input chopper (before the gates)
* pass det and vref; small TGs on gate nodes only
xsi1n det ph1 gb vss sg13_hv_nmos w=1u l=0.45u
xsi1p det ph1_b gb vdd sg13_hv_pmos w=2u l=0.45u
xsi2n vref ph1 ga vss sg13_hv_nmos w=1u l=0.45u
xsi2p vref ph1_b ga vdd sg13_hv_pmos w=2u l=0.45u
xsi3n det ph2 ga vss sg13_hv_nmos w=1u l=0.45u
xsi3p det ph2_b ga vdd sg13_hv_pmos w=2u l=0.45u
xsi4n vref ph2 gb vss sg13_hv_nmos w=1u l=0.45u
xsi4p vref ph2_b gb vdd sg13_hv_pmos w=2u l=0.45u

* input pair and tail
* tail 20 uA, 4x ib diode
xmt tail ib vdd vdd sg13_hv_pmos w=96u l=2u ng=8
* gm/ID 12 at 10 uA; L 1u for ft
xm1a da ga tail tail sg13_hv_pmos w=40u l=1u ng=4
xm1b db gb tail tail sg13_hv_pmos w=40u l=1u ng=4

* NMOS sinks (15 uA)
* gm/ID 15 for low vdsat; L 3u for ro
xmn1a da nbias vss vss sg13_hv_nmos w=108u l=3u ng=6
xmn1b db nbias vss vss sg13_hv_nmos w=108u l=3u ng=6

* folding-node chopper
* Make before break: the straight pair is on while ph2 is low and the crossed pair while
* ph1 is low, so both conduct in the non-overlap gap. A break here leaves the folding and
* cascode nodes without a current path at every flip; the OTA's bias collapses and the
* transient stops with a step too small.
* carry 5 uA difference current; low Ron
xsf1 da ph2_b fa vss sg13_hv_nmos w=4u l=0.45u
xsf2 db ph2_b fb vss sg13_hv_nmos w=4u l=0.45u
xsf3 da ph1_b fb vss sg13_hv_nmos w=4u l=0.45u
xsf4 db ph1_b fa vss sg13_hv_nmos w=4u l=0.45u

* NMOS cascodes (5 uA)
* gm/ID 21 for low vdsat; L 2u for gain
xmn2a xa ncasc fa vss sg13_hv_nmos w=60u l=2u ng=6
xmn2b out ncasc fb vss sg13_hv_nmos w=60u l=2u ng=6

* PMOS cascodes (5 uA)
* gm/ID 15; L 1u for gain
xmp2a xa pcasc ya vdd sg13_hv_pmos w=40u l=1u ng=4
xmp2b out pcasc yb vdd sg13_hv_pmos w=40u l=1u ng=4

* cascode current-source chopper
* make before break, as the folding-node chopper
* pass 5 uA near vdd; PMOS only
xst1 ta ph2 ya vdd sg13_hv_pmos w=8u l=0.45u
xst2 tb ph2 yb vdd sg13_hv_pmos w=8u l=0.45u
xst3 ta ph1 yb vdd sg13_hv_pmos w=8u l=0.45u
xst4 tb ph1 ya vdd sg13_hv_pmos w=8u l=0.45u

* PMOS current sources (mirror, gate at xa)
* gm/ID 14 for low vdsat; L 2u for ro
xmp1a ta xa vdd vdd sg13_hv_pmos w=60u l=2u ng=4
xmp1b tb xa vdd vdd sg13_hv_pmos w=60u l=2u ng=4

* integrating capacitor
* set Cint 14 pF; top plate on det
xcint det cp cap_cmim w=96.6u l=96.6u

* reset: out to det while rst high
* keep small; injection lands on Cint
xsrn det rst out vss sg13_hv_nmos w=0.6u l=0.45u
xsrp det rst_b out vdd sg13_hv_pmos w=0.6u l=0.45u
* No injection dummies: a dummy with its drain on its source stops the
* transient with a NaN at the supply ramp and at reset release. The switch's
* charge is about 1 fC, 0.5 uV of bias after calibration.

* s_int and precharge
* x = rst and pre. While x is high the reset switch first discharges Cint with s_int still
* closed, so the frame's charge stays inside the loop of Cint and the reset switch and det hardly
* moves. Only when late, x delayed by about 0.7 us on its rising edge alone, is high does s_int
* open and the precharge switch take cp to vpre, a step from the det level that is the same
* every frame. late falls at once with x, the precharge switch opens with rst, and s_int closes
* about 10 ns after late falls, so it never closes while s_pre or s_rst still conduct and closes
* before ph1 loads out.
* make xb = nand(rst, pre)
xna_p1 xb rst vdd vdd sg13_hv_pmos w=1u l=0.45u
xna_p2 xb pre vdd vdd sg13_hv_pmos w=1u l=0.45u
xna_n1 xb rst nan vss sg13_hv_nmos w=1u l=0.45u
xna_n2 nan pre vss vss sg13_hv_nmos w=1u l=0.45u
* make x
xix_n x xb vss vss sg13_hv_nmos w=0.5u l=0.45u
xix_p x xb vdd vdd sg13_hv_pmos w=1u l=0.45u
* delay the rising edge of x; tau 1 us, discharged at once by xb
xrdy x late_rc vss rppd w=0.5u l=961u
xcdy late_rc vss cap_cmim w=36.5u l=36.5u
xqdy late_rc xb vss vss sg13_hv_nmos w=1u l=0.45u
* square the RC edge; long L limits crossing current
xsy_n late_b late_rc vss vss sg13_hv_nmos w=0.5u l=2u
xsy_p late_b late_rc vdd vdd sg13_hv_pmos w=1u l=2u
* make late
xiy_n late late_b vss vss sg13_hv_nmos w=0.5u l=0.45u
xiy_p late late_b vdd vdd sg13_hv_pmos w=1u l=0.45u
* delay late_b by about 10 ns; tau 12 ns
* The OTA runs open loop from the reset's end until s_int closes, so the
* delay covers only the turn-off of the reset and precharge gates.
xrdx late_b late_b_rc vss rppd w=0.5u l=48u
xcdx late_b_rc vss cap_cmim w=18.3u l=18.3u
* restore late, delayed
xid_n late_d late_b_rc vss vss sg13_hv_nmos w=0.5u l=0.45u
xid_p late_d late_b_rc vdd vdd sg13_hv_pmos w=1u l=0.45u
* make sint = nor(late, late_d)
xno_p1 non late vdd vdd sg13_hv_pmos w=2u l=0.45u
xno_p2 sint late_d non vdd sg13_hv_pmos w=2u l=0.45u
xno_n1 sint late vss vss sg13_hv_nmos w=0.5u l=0.45u
xno_n2 sint late_d vss vss sg13_hv_nmos w=0.5u l=0.45u
* make sint_b
xis_n sint_b sint vss vss sg13_hv_nmos w=0.5u l=0.45u
xis_p sint_b sint vdd vdd sg13_hv_pmos w=1u l=0.45u
* low Ron in the integrating path
xsi_n cp sint out vss sg13_hv_nmos w=4u l=0.45u
xsi_p cp sint_b out vdd sg13_hv_pmos w=8u l=0.45u

* precharge: cp to vpre while rst and late
* series NMOS; vpre near 0.8 V
xsp1 cp rst pm vss sg13_hv_nmos w=2u l=0.45u
xsp2 pm late vpre vss sg13_hv_nmos w=2u l=0.45u
* divide vref to 0.8 V at 0.83 uA
* vpre has no capacitor of its own: cp then moves from the det level to vpre with the
* divider's 260 kohm and Cint, about 3.7 us, a current that the OTA supplies to det without a
* step, and settles to the same level in every frame well before the release.
xrpt vref vpre vss rppd w=0.5u l=692u
xrpb vpre vss vss rppd w=0.5u l=1846u

* wire load estimates
* wire load estimate
cw_det det vss 10f
* wire load estimate
cw_ga ga vss 5f
* wire load estimate
cw_gb gb vss 5f
* wire load estimate
cw_fa fa vss 5f
* wire load estimate
cw_fb fb vss 5f
* wire load estimate
cw_xa xa vss 5f
* wire load estimate
cw_out out vss 10f
.ends ctia
