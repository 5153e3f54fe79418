* Trim DAC, 6 bits and a half-unit cell

.subckt trim_dac b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b half half_b trimp trimn vref ib vdd vss
* force vref across R_u; close the loop at vr
XREF vref vr vr pd ib vdd vss trim_dac_reference
* mirror I_ref into the steered array
XARR b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b half half_b trimp trimn pd vdd vss trim_dac_array
.ends trim_dac

* Reference loop
* NMOS pair with a PMOS mirror, so that og can rise to vr plus the follower's Vgs with its
* body effect (about 1 V at slow_cold) and the pair stays saturated.
.subckt trim_dac_reference vref fb vr pd ib vdd vss
* take ib into a diode; gm/ID 8, L 2
XMPB ib ib vdd vdd sg13_hv_pmos w=14u l=2u ng=2
* mirror ib/5 = 1 uA into the tail diode
XMPT nb ib vdd vdd sg13_hv_pmos w=2.8u l=2u
* take 1 uA into an NMOS diode; gm/ID 16, L 4 for a low Vdsat under the pair
XMNB nb nb vss vss sg13_hv_nmos w=12u l=4u ng=2
* sink the OTA tail, 1 uA
XMNT tail nb vss vss sg13_hv_nmos w=12u l=4u ng=2
* compare vref with fb; NMOS pair, gm/ID 20 at 0.5 uA; its offset moves the LSB by 0.2%
XMA1 og fb tail vss sg13_hv_nmos w=8u l=2u
XMA2 om vref tail vss sg13_hv_nmos w=8u l=2u
* load OTA with a PMOS mirror; gm/ID 10, L 4
XMA3 om om vdd vdd sg13_hv_pmos w=5u l=4u
XMA4 og om vdd vdd sg13_hv_pmos w=5u l=4u
* compensate OTA output; single pole, 1.9 pF for 86 deg at 0.7 MHz
XCO og vss cap_cmim w=36u l=36u
* follow og onto vr; carries I_ref; gm/ID 20 keeps og low
XMNV pd og vr vss sg13_hv_nmos w=8u l=2u
* set I_ref = vref/R_u; 1 Mohm keeps I_ref near 1 uA in 950 um2 of rppd
XRU vr vss vss rppd w=0.5u l=1900u
* wire load estimate
C1 vr vss 10f
.ends trim_dac_reference

* Steered array
* Every device is built of one unit finger, W 1 L 8, so that the ratios are of like parts;
* the half unit is two units in series, which halves the current of a long device.
.subckt trim_dac_array b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b half half_b trimp trimn pd vdd vss
* take I_ref into the reference diode; 252 units give the 20 uV LSB at gm1 0.44 mS
XMPR pd pd vdd vdd sg13_hv_pmos w=252u l=8u ng=252
* source binary groups from the reference gate; one device per group, a finger per unit
XMC0 s0 pd vdd vdd sg13_hv_pmos w=1u l=8u
XMC1 s1 pd vdd vdd sg13_hv_pmos w=2u l=8u ng=2
XMC2 s2 pd vdd vdd sg13_hv_pmos w=4u l=8u ng=4
XMC3 s3 pd vdd vdd sg13_hv_pmos w=8u l=8u ng=8
XMC4 s4 pd vdd vdd sg13_hv_pmos w=16u l=8u ng=16
XMC5 s5 pd vdd vdd sg13_hv_pmos w=32u l=8u ng=32
* source half a unit; two units in series
XMCH1 hm pd vdd vdd sg13_hv_pmos w=1u l=8u
XMCH2 sh pd hm vdd sg13_hv_pmos w=1u l=8u
* centre code 32; a unit and a half unit fixed into trimn
XMCF trimn pd vdd vdd sg13_hv_pmos w=1u l=8u
XMCG1 fm pd vdd vdd sg13_hv_pmos w=1u l=8u
XMCG2 trimn pd fm vdd sg13_hv_pmos w=1u l=8u
* steer each group; NMOS on with a 3.3 V gate
XSP0 s0 b0 trimp vss sg13_hv_nmos w=1u l=0.45u
XSN0 s0 b0_b trimn vss sg13_hv_nmos w=1u l=0.45u
XSP1 s1 b1 trimp vss sg13_hv_nmos w=1u l=0.45u
XSN1 s1 b1_b trimn vss sg13_hv_nmos w=1u l=0.45u
XSP2 s2 b2 trimp vss sg13_hv_nmos w=1u l=0.45u
XSN2 s2 b2_b trimn vss sg13_hv_nmos w=1u l=0.45u
XSP3 s3 b3 trimp vss sg13_hv_nmos w=1u l=0.45u
XSN3 s3 b3_b trimn vss sg13_hv_nmos w=1u l=0.45u
XSP4 s4 b4 trimp vss sg13_hv_nmos w=1u l=0.45u
XSN4 s4 b4_b trimn vss sg13_hv_nmos w=1u l=0.45u
XSP5 s5 b5 trimp vss sg13_hv_nmos w=1u l=0.45u
XSN5 s5 b5_b trimn vss sg13_hv_nmos w=1u l=0.45u
XSPH sh half_b trimp vss sg13_hv_nmos w=1u l=0.45u
XSNH sh half trimn vss sg13_hv_nmos w=1u l=0.45u
* wire load estimate
C2 pd vss 10f
.ends trim_dac_array
