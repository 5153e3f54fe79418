* Trim DAC, 6 bits and a half-unit cell
* Unit current from vref/R: an OTA forces vref across R_u (rppd, about 1 Mohm) through an
* NMOS follower, so I_ref = vref/R_u (1.1 uA) and vref sees only a gate. A PMOS diode
* takes I_ref and its gate sets a binary PMOS array (L 8, unit W 1 um, 1/80 of the
* reference): I_unit about 14 nA. gm1 of the buffer comes from the constant-gm bias (rppd),
* so LSB = 2 I_unit/gm1 is a ratio of rppd values. Each group is one device of the group's
* width. NMOS switches steer each group: bit high to trimp (raises bias), low to trimn.
* half high sends a half unit to trimn (-0.5 LSB), low to trimp. A fixed 1.5-unit cell on
* trimn centres code 32 with half low at zero shift: shift = (code - 32 - half/2) LSB.
* Currents: ib diode 5 uA (from bias_gen), OTA 1 uA, I_ref 1.1 uA, array 0.9 uA.
.subckt trim_dac b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b half half_b trimp trimn vref ib vdd vss
* take ib into a diode; gm/ID 8, L 2
XMPB ib ib vdd vdd sg13_hv_pmos w=14u l=2u ng=2
* mirror OTA tail, ib/5 = 1 uA
XMPT tail ib vdd vdd sg13_hv_pmos w=2.8u l=2u
* compare vref with vr; PMOS pair, L 2 for offset
XMA1 og vr tail vdd sg13_hv_pmos w=8u l=2u
XMA2 om vref tail vdd sg13_hv_pmos w=8u l=2u
* load OTA with an NMOS mirror
XMA3 om om vss vss sg13_hv_nmos w=2u l=4u
XMA4 og om vss vss sg13_hv_nmos w=2u l=4u
* compensate OTA output; single pole
XCO og vss cap_cmim w=36u l=36u
* follow og onto vr; carries I_ref
XMNV pd og vr vss sg13_hv_nmos w=4u l=2u
* set I_ref = vref/R_u
XRU vr vss vss rppd w=0.5u l=1900u
* take I_ref into the reference diode; 80 units wide
XMPR pd pd vdd vdd sg13_hv_pmos w=80u l=8u ng=8
* source binary groups from the reference gate; one device per group
XMC0 s0 pd vdd vdd sg13_hv_pmos w=1u l=8u
XMC1 s1 pd vdd vdd sg13_hv_pmos w=2u l=8u
XMC2 s2 pd vdd vdd sg13_hv_pmos w=4u l=8u
XMC3 s3 pd vdd vdd sg13_hv_pmos w=8u l=8u
XMC4 s4 pd vdd vdd sg13_hv_pmos w=16u l=8u ng=2
XMC5 s5 pd vdd vdd sg13_hv_pmos w=32u l=8u ng=4
XMCH sh pd vdd vdd sg13_hv_pmos w=0.5u l=8u
* centre code 32; fixed 1.5 units into trimn
XMCF trimn pd vdd vdd sg13_hv_pmos w=1.5u l=8u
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
C1 vr vss 10f
C2 pd vss 10f
.ends trim_dac
