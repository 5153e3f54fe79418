* Constant-gm bias generator
.subckt bias_gen vdd vss ib_ctia ib_buf ib_dac ib_cmp ib_lpf

* Mirror the core current
* gm/ID 10 at 5 uA and L 4u for supply rejection: W 50u from the gm/ID table
XMPA top_a pgate vdd vdd sg13_hv_pmos w=50u l=4u ng=5
XMPB top_b pgate vdd vdd sg13_hv_pmos w=50u l=4u ng=5

* Cascode both branches so the mirror drains match
XMPCA ngate pcas top_a vdd sg13_hv_pmos w=50u l=1u ng=5
XMPCB pgate pcas top_b vdd sg13_hv_pmos w=50u l=1u ng=5

* Bias the cascode gates
* A tenth of the mirror's W/L puts pcas one extra overdrive below the mirror gates.
XMPX pcas pcas vdd vdd sg13_hv_pmos w=5u l=4u
XMNX pcas ngate vss vss sg13_hv_nmos w=26u l=4u ng=2

* Set the NMOS pair, ratio 4
* gm/ID 12 at 5 uA and L 4u: W 26u for the unit device
XMN1 ngate ngate vss vss sg13_hv_nmos w=26u l=4u ng=2
XMN2 pgate ngate source vss sg13_hv_nmos w=104u l=4u ng=8

* Set gm with the degeneration resistor
XRS source vss vss rppd w=1u l=57u

* Wire load estimate
CWIRE1 ngate vss 10f
CWIRE2 pgate vss 10f

* Start up from zero current
* The long PMOS holds kick high until the core conducts, and the kick device
* then pushes current into the NMOS diode. At run time it draws well under 1 uA.
XMS1 kick vss vdd vdd sg13_hv_pmos w=0.5u l=40u
XMS2 kick ngate vss vss sg13_hv_nmos w=2u l=1u
XMS3 vdd kick ngate vss sg13_hv_nmos w=1u l=1u

* Sink the outputs, same size as the core diode
XMO1 ib_ctia ngate vss vss sg13_hv_nmos w=26u l=4u ng=2
XMO2 ib_buf ngate vss vss sg13_hv_nmos w=26u l=4u ng=2
XMO3 ib_dac ngate vss vss sg13_hv_nmos w=26u l=4u ng=2
XMO4 ib_cmp ngate vss vss sg13_hv_nmos w=26u l=4u ng=2
XMO5 ib_lpf ngate vss vss sg13_hv_nmos w=26u l=4u ng=2
.ends
