* Chopper CTIA
.subckt ctia det vref out cp ib ph1 ph1_b ph2 ph2_b rst rst_b vdd vss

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
* set Cint 14 pF as two 7 pF units; top plate on det, bottom plate on cp
* The kit's cmim PCell stops at 8 pF, so Cint is two parallel units. The layout
* script counts these xcint lines, so keep one such line for each unit.
xcint1 det cp cap_cmim w=68.3u l=68.3u
xcint2 det cp cap_cmim w=68.3u l=68.3u

* reset: out to det while rst high
* keep small; injection lands on Cint
xsrn det rst out vss sg13_hv_nmos w=0.6u l=0.45u
xsrp det rst_b out vdd sg13_hv_pmos w=0.6u l=0.45u
* No injection dummies: a dummy with its drain on its source stops the
* transient with a NaN at the supply ramp and at reset release. The switch's
* charge is about 1 fC, 0.5 uV of bias after calibration.
.ends ctia
