* Calibration switches

.subckt cal_switch force sense det_far det cal cal_b vdd vss
* S_far: pass detector current; Ron near 1 kohm or less
XNFAR force cal_b det_far vss sg13_hv_nmos w=10u l=0.45u
XPFAR force cal det_far vdd sg13_hv_pmos w=20u l=0.45u
* sense to det_far in frames; wide for the pole with the pair Cgs
XNSF sense cal_b det_far vss sg13_hv_nmos w=8u l=0.45u
XPSF sense cal det_far vdd sg13_hv_pmos w=16u l=0.45u
* sense to force in calibration
XNSC sense cal force vss sg13_hv_nmos w=8u l=0.45u
XPSC sense cal_b force vdd sg13_hv_pmos w=16u l=0.45u
* R_cal 16.7 kohm rppd
XRCAL force rc vss rppd w=1u l=64u
* S_cal: NMOS alone; a PMOS drain at det leaks 2.5 V into its well at 85 C
XNCAL rc cal det vss sg13_hv_nmos w=2u l=0.45u
.ends cal_switch
