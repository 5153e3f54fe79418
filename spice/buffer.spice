* Chopped two-stage Miller buffer

.subckt buffer inp inm out trimp trimn ib ph1 ph1_b ph2 ph2_b vdd vss

* bias from ib (5 uA sink)
* take ib into a diode; gm/ID 8, L 2
xmb1 ib ib vdd vdd sg13_hv_pmos w=14u l=2u ng=2
* mirror 2.5 uA for nbias
xmb2 nbias ib vdd vdd sg13_hv_pmos w=7u l=2u
* set sink gate; four in series at 2.5 uA, the sinks' density
* A 2.35u-wide pair in series instead runs the sinks 4% high from its narrow-width Vt.
xmb3a nbias nbias nb1 vss sg13_hv_nmos w=4.7u l=10u
xmb3b nb1 nbias nb2 vss sg13_hv_nmos w=4.7u l=10u
xmb3c nb2 nbias nb3 vss sg13_hv_nmos w=4.7u l=10u
xmb3d nb3 nbias vss vss sg13_hv_nmos w=4.7u l=10u
* mirror 1.25 uA for ncasc; L 4u for a quarter of the diode's W/L
xmb4 ncasc ib vdd vdd sg13_hv_pmos w=7u l=4u
* copy cascode density; Vgs of mn2
xmb5 ncasc ncasc nx vss sg13_hv_nmos w=2.5u l=1u
* set the folding nodes one long-device Vgs up, about 1.1 V; two in series at 1.25 uA
xmb6 nx nx nx2 vss sg13_hv_nmos w=2.35u l=10u
xmb6b nx2 nx vss vss sg13_hv_nmos w=2.35u l=10u
* sink 1.25 uA for pcasc; half the nbias stack's width
xmb7a pcasc nbias nb7 vss sg13_hv_nmos w=2.35u l=10u
xmb7b nb7 nbias nb8 vss sg13_hv_nmos w=2.35u l=10u
xmb7c nb8 nbias nb9 vss sg13_hv_nmos w=2.35u l=10u
xmb7d nb9 nbias vss vss sg13_hv_nmos w=2.35u l=10u
* set PMOS cascode sources 0.3 to 0.45 V below vdd; triode device, L 4u at 1.25 uA
xmb8 px pcasc vdd vdd sg13_hv_pmos w=1.1u l=4u
* copy PMOS cascode density
xmb9 pcasc pcasc px vdd sg13_hv_pmos w=5u l=1u

* input chopper (before the gates)
* Ron in series with a gate adds its thermal noise to the input: NMOS near 300 ohm at 1.1 V
* (the PMOS half is weak there, its well at vdd)
xsi1n inp ph1 gb vss sg13_hv_nmos w=8u l=0.45u
xsi1p inp ph1_b gb vdd sg13_hv_pmos w=8u l=0.45u
xsi2n inm ph1 ga vss sg13_hv_nmos w=8u l=0.45u
xsi2p inm ph1_b ga vdd sg13_hv_pmos w=8u l=0.45u
xsi3n inp ph2 ga vss sg13_hv_nmos w=8u l=0.45u
xsi3p inp ph2_b ga vdd sg13_hv_pmos w=8u l=0.45u
xsi4n inm ph2 gb vss sg13_hv_nmos w=8u l=0.45u
xsi4p inm ph2_b gb vdd sg13_hv_pmos w=8u l=0.45u

* input pair and tail
* tail 47.5 uA, 9.5x ib diode
xmt tail ib vdd vdd sg13_hv_pmos w=133u l=2u ng=19
* gm/ID near 19 at 24 uA for white noise; 3600 um2 for Vt, L 3u for the kit's 3 nm dL mismatch
xm1a da ga tail tail sg13_hv_pmos w=1200u l=3u ng=120
xm1b db gb tail tail sg13_hv_pmos w=1200u l=3u ng=120

* NMOS sinks (28.75 uA)
* Their offset against gm1 falls as 1/L; two L 10u devices in series (the models' longest)
* act as L 20u. gm/ID near 4 for low noise.
xmn1a da nbias sa vss sg13_hv_nmos w=27u l=10u ng=3
xmn1as sa nbias vss vss sg13_hv_nmos w=27u l=10u ng=3
xmn1b db nbias sb vss sg13_hv_nmos w=27u l=10u ng=3
xmn1bs sb nbias vss vss sg13_hv_nmos w=27u l=10u ng=3

* folding-node chopper
* make before break, so the pair and sink drains never float
* carry the 5 uA cascode current; low Ron
xsf1 da ph2_b trimp vss sg13_hv_nmos w=4u l=0.45u
xsf2 db ph2_b trimn vss sg13_hv_nmos w=4u l=0.45u
xsf3 da ph1_b trimn vss sg13_hv_nmos w=4u l=0.45u
xsf4 db ph1_b trimp vss sg13_hv_nmos w=4u l=0.45u

* NMOS cascodes (5 uA)
* gm/ID 14; L 1u for gain
xmn2a xa ncasc trimp vss sg13_hv_nmos w=10u l=1u ng=2
xmn2b o1 ncasc trimn vss sg13_hv_nmos w=10u l=1u ng=2

* PMOS cascodes (5 uA)
* gm/ID 12; L 1u for gain
xmp2a xa pcasc ya vdd sg13_hv_pmos w=20u l=1u ng=2
xmp2b o1 pcasc yb vdd sg13_hv_pmos w=20u l=1u ng=2

* cascode current-source chopper
* make before break, as the folding-node chopper
* pass 5 uA near vdd; PMOS only
xst1 ta ph2 ya vdd sg13_hv_pmos w=8u l=0.45u
xst2 tb ph2 yb vdd sg13_hv_pmos w=8u l=0.45u
xst3 ta ph1 yb vdd sg13_hv_pmos w=8u l=0.45u
xst4 tb ph1 ya vdd sg13_hv_pmos w=8u l=0.45u

* PMOS current sources (mirror, gate at xa)
* gm/ID 10 at 5 uA; L 3u for offset; the second stage copies this density (I per W/L)
xmp1a ta xa vdd vdd sg13_hv_pmos w=36u l=3u ng=4
xmp1b tb xa vdd vdd sg13_hv_pmos w=36u l=3u ng=4

* second stage
* drive out; 4x mp1's W/L at 4x its current, so o1 balances at xa; gm/ID 10 at 20 uA, L 2u for speed
xm6 out o1 vdd vdd sg13_hv_pmos w=96u l=2u ng=16
* sink 20 uA; four fingers of the nbias stack's width, two in series
xmn3 out nbias sn3 vss sg13_hv_nmos w=18.8u l=10u ng=4
xmn3s sn3 nbias vss vss sg13_hv_nmos w=18.8u l=10u ng=4

* compensation
* move the zero to the left half-plane near the output pole; 9.9 kohm, about 2/gm6
xrz out cz vss rppd w=1u l=38u
* set GBW near gm1/(2 pi Cc), 10 pF; PSRR at 100 kHz follows GBW
xcc o1 cz cap_cmim w=81.6u l=81.6u

* wire load estimates
* wire load estimate
cw_o1 o1 vss 10f
* wire load estimate
cw_tail tail vss 10f
* wire load estimate
cw_fa trimp vss 5f
* wire load estimate
cw_fb trimn vss 5f
* wire load estimate
cw_xa xa vss 5f
.ends buffer
