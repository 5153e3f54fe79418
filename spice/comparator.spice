* Preamplified StrongARM comparator
.subckt comparator inp inm strobe out ib cal cal_b vdd vddl vss

* connect input in calibration
* NMOS alone: inp sits near 1.1 V, and a PMOS's well on vdd at inp would
* couple the ripple again. W 2u L 0.5u: a few kohm against the preamp gate.
xselect inp cal input vss sg13_hv_nmos w=2u l=0.5u
* rest input on inm in frames
* W 1u L 0.5u: carries only the gate's ripple current into inm
xpark input cal_b inm vss sg13_hv_nmos w=1u l=0.5u

* mirror bias current
* W 16u L 4u: gm/ID 6 for mirror matching
xbias_diode ib ib vdd vdd sg13_hv_pmos w=16u l=4u ng=2
* W 32u L 4u: twice the diode, 10 uA tail
xpre_tail pre_tail ib vdd vdd sg13_hv_pmos w=32u l=4u ng=4

* amplify input difference
* A PMOS drain rises when its gate falls, so the pair's outputs cross:
* pre_plus rises with inp.
* W 60u L 4u: 240 um2 for offset sigma 0.41 mV (Avt 4.5 mV um)
xpre_inp pre_minus input pre_tail vdd sg13_hv_pmos w=60u l=4u ng=6
xpre_inm pre_plus inm pre_tail vdd sg13_hv_pmos w=60u l=4u ng=6

* load preamp with resistors
* 150 kohm at 5 uA: output near 0.75 V, gain gm R about 8
xpre_load_plus pre_plus vss vss rppd w=1u l=575u
xpre_load_minus pre_minus vss vss rppd w=1u l=575u

* wire load estimate
cwire_pre_tail pre_tail vss 10f
cwire_pre_plus pre_plus vss 10f
cwire_pre_minus pre_minus vss 10f

* invert strobe for precharge
* W 4u L 0.5u: fast edge on tail and resets
xstrobe_p precharge strobe vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xstrobe_n precharge strobe vss vss sg13_hv_nmos w=2u l=0.5u ng=1

* switch tail current
* W 4u L 1u: limit current, raise pair gm/ID
xtail tail precharge vdd vdd sg13_hv_pmos w=4u l=1u ng=1

* input preamp outputs
* W 20u L 1u: offset 1.4 mV over preamp gain; small kick
xinput_plus drain_plus pre_plus tail vdd sg13_hv_pmos w=20u l=1u ng=2
xinput_minus drain_minus pre_minus tail vdd sg13_hv_pmos w=20u l=1u ng=2

* regenerate with PMOS pair
* W 8u L 2u: 16 um2, offset divided by pair gain
xlatch_p_plus latch_plus latch_minus drain_plus vdd sg13_hv_pmos w=8u l=2u ng=2
xlatch_p_minus latch_minus latch_plus drain_minus vdd sg13_hv_pmos w=8u l=2u ng=2

* regenerate with NMOS pair
* W 4u L 2u: 8 um2, sets latch threshold
xlatch_n_plus latch_plus latch_minus vss vss sg13_hv_nmos w=4u l=2u ng=1
xlatch_n_minus latch_minus latch_plus vss vss sg13_hv_nmos w=4u l=2u ng=1

* reset internal nodes
* W 1u L 0.5u: small, clears 1 pF in ns
xreset_drain_plus drain_plus precharge vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xreset_drain_minus drain_minus precharge vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xreset_latch_plus latch_plus precharge vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xreset_latch_minus latch_minus precharge vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* wire load estimate
cwire_drain_plus drain_plus vss 10f
cwire_drain_minus drain_minus vss 10f
cwire_latch_plus latch_plus vss 10f
cwire_latch_minus latch_minus vss 10f

* buffer latch nodes
* W 2u/1u L 0.5u: equal small load on both sides
xbuffer_plus_p plus_bar latch_plus vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xbuffer_plus_n plus_bar latch_plus vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xbuffer_minus_p minus_bar latch_minus vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xbuffer_minus_n minus_bar latch_minus vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* hold decision in NAND latch
* W 2u L 0.5u: series NMOS twice the inverter width
xset_p decision minus_bar vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xset_q decision decision_bar vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xset_n1 decision minus_bar set_stack vss sg13_hv_nmos w=2u l=0.5u ng=1
xset_n2 set_stack decision_bar vss vss sg13_hv_nmos w=2u l=0.5u ng=1
xhold_p decision_bar plus_bar vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xhold_q decision_bar decision vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xhold_n1 decision_bar plus_bar hold_stack vss sg13_hv_nmos w=2u l=0.5u ng=1
xhold_n2 hold_stack decision vss vss sg13_hv_nmos w=2u l=0.5u ng=1

* shift down to vddl
* Gate swing 3.3 V on a vddl inverter: hv oxide takes it, PMOS stays off.
* W 4u/2u L 0.5u: drive logic input at vddl 1.08 V cold
xshift_p out decision_bar vddl vddl sg13_hv_pmos w=4u l=0.5u ng=1
xshift_n out decision_bar vss vss sg13_hv_nmos w=2u l=0.5u ng=1
.ends comparator
