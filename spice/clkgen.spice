* Chopper clock generator

.subckt clkgen clk ph1 ph1_b ph2 ph2_b bph1 bph1_b bph2 bph2_b vdd vddl vss

* clk complement on VDDL
* invert clk for the shifter
xil_n clkb clk vss vss sg13_hv_nmos w=1u l=0.45u
xil_p clkb clk vddl vddl sg13_hv_pmos w=3u l=0.45u

* level shifter to vdd
* pull down hard; wide NMOS against weak PMOS
xls_n1 lsb clk vss vss sg13_hv_nmos w=4u l=0.45u
xls_n2 ls clkb vss vss sg13_hv_nmos w=4u l=0.45u
* cross-couple weakly; long PMOS
xls_p1 lsb ls vdd vdd sg13_hv_pmos w=0.5u l=2u
xls_p2 ls lsb vdd vdd sg13_hv_pmos w=0.5u l=2u
* buffer both shifter outputs alike (lsd follows clk, lsbd its complement)
xb1_n lsi ls vss vss sg13_hv_nmos w=1u l=0.45u
xb1_p lsi ls vdd vdd sg13_hv_pmos w=2u l=0.45u
xb2_n lsd lsi vss vss sg13_hv_nmos w=1u l=0.45u
xb2_p lsd lsi vdd vdd sg13_hv_pmos w=2u l=0.45u
xb3_n lsbi lsb vss vss sg13_hv_nmos w=1u l=0.45u
xb3_p lsbi lsb vdd vdd sg13_hv_pmos w=2u l=0.45u
xb4_n lsbd lsbi vss vss sg13_hv_nmos w=1u l=0.45u
xb4_p lsbd lsbi vdd vdd sg13_hv_pmos w=2u l=0.45u

* delay each side's rising edge, about 0.3 us
* set tau near 0.5 us with 2 pF
xdelay_a lsd lsbd ra vdd vss clkgen_delay length=480u plate=36.5u
xdelay_b lsbd lsd rb vdd vss clkgen_delay length=480u plate=36.5u

* make the CTIA's phases
xctia_phases ra rb sd sdb ph1 ph1_b ph2 ph2_b vdd vss clkgen_phases

* delay the latch's edges again for the buffer, about 1.5 us
* set tau near 2.5 us with 5 pF
xdelay_c sd sdb rc vdd vss clkgen_delay length=960u plate=57.7u
xdelay_d sdb sd rd vdd vss clkgen_delay length=960u plate=57.7u

* make the buffer's phases
xbuffer_phases rc rd td tdb bph1 bph1_b bph2 bph2_b vdd vss clkgen_phases
.ends clkgen

* Rising-edge delay
.subckt clkgen_delay in discharge out vdd vss length=480u plate=36.5u
xr in rc vss rppd w=0.5u l={length}
xc rc vss cap_cmim w={plate} l={plate}
xq_n rc discharge vss vss sg13_hv_nmos w=1u l=0.45u
* square the RC edge; long L limits crossing current
xs1_n sq rc vss vss sg13_hv_nmos w=0.5u l=2u
xs1_p sq rc vdd vdd sg13_hv_pmos w=1u l=2u
* restore polarity (out rises one delay after in)
xs2_n out sq vss vss sg13_hv_nmos w=1u l=0.45u
xs2_p out sq vdd vdd sg13_hv_pmos w=2u l=0.45u
* wire load estimate
cw_rc rc vss 10f
.ends clkgen_delay

* Phases from two delayed edges
* The latch sets sd on set and resets it on reset; set and reset never overlap.
.subckt clkgen_phases set reset sd sdb ph1 ph1_b ph2 ph2_b vdd vss

* latch: sd = nor(reset, sdb), sdb = nor(set, sd)
xla_p1 nla1 reset vdd vdd sg13_hv_pmos w=4u l=0.45u
xla_p2 sd sdb nla1 vdd sg13_hv_pmos w=4u l=0.45u
xla_n1 sd reset vss vss sg13_hv_nmos w=1u l=0.45u
xla_n2 sd sdb vss vss sg13_hv_nmos w=1u l=0.45u
xlb_p1 nlb1 set vdd vdd sg13_hv_pmos w=4u l=0.45u
xlb_p2 sdb sd nlb1 vdd sg13_hv_pmos w=4u l=0.45u
xlb_n1 sdb set vss vss sg13_hv_nmos w=1u l=0.45u
xlb_n2 sdb sd vss vss sg13_hv_nmos w=1u l=0.45u

* non-overlap: a = nor(sdb, bd), b = nor(sd, ad)
* make a (ph1 side); series PMOS 2x
xna_p1 na1 sdb vdd vdd sg13_hv_pmos w=4u l=0.45u
xna_p2 a bd na1 vdd sg13_hv_pmos w=4u l=0.45u
xna_n1 a sdb vss vss sg13_hv_nmos w=1u l=0.45u
xna_n2 a bd vss vss sg13_hv_nmos w=1u l=0.45u
* make b (ph2 side)
xnb_p1 nb1 sd vdd vdd sg13_hv_pmos w=4u l=0.45u
xnb_p2 b ad nb1 vdd sg13_hv_pmos w=4u l=0.45u
xnb_n1 b sd vss vss sg13_hv_nmos w=1u l=0.45u
xnb_n2 b ad vss vss sg13_hv_nmos w=1u l=0.45u

* non-overlap delays, about 40 ns each
* invert a before the RC
xda1_n ai a vss vss sg13_hv_nmos w=1u l=0.45u
xda1_p ai a vdd vdd sg13_hv_pmos w=2u l=0.45u
* set gap near 40 ns; tau 60 ns
xrda ai arc vss rppd w=0.5u l=115u
xcda arc vss cap_cmim w=25.8u l=25.8u
* restore a, delayed
xda2_n ad arc vss vss sg13_hv_nmos w=1u l=0.45u
xda2_p ad arc vdd vdd sg13_hv_pmos w=2u l=0.45u
* invert b before the RC
xdb1_n bi b vss vss sg13_hv_nmos w=1u l=0.45u
xdb1_p bi b vdd vdd sg13_hv_pmos w=2u l=0.45u
* set gap near 40 ns; tau 60 ns
xrdb bi brc vss rppd w=0.5u l=115u
xcdb brc vss cap_cmim w=25.8u l=25.8u
* restore b, delayed
xdb2_n bd brc vss vss sg13_hv_nmos w=1u l=0.45u
xdb2_p bd brc vdd vdd sg13_hv_pmos w=2u l=0.45u

* output drivers
* drive chopper gates; L 1u gives 2 to 3 ns edges with the choppers
xo1_n ph1_b a vss vss sg13_hv_nmos w=1u l=1u
xo1_p ph1_b a vdd vdd sg13_hv_pmos w=2u l=1u
xo2_n ph1 ph1_b vss vss sg13_hv_nmos w=1u l=1u
xo2_p ph1 ph1_b vdd vdd sg13_hv_pmos w=2u l=1u
xo3_n ph2_b b vss vss sg13_hv_nmos w=1u l=1u
xo3_p ph2_b b vdd vdd sg13_hv_pmos w=2u l=1u
xo4_n ph2 ph2_b vss vss sg13_hv_nmos w=1u l=1u
xo4_p ph2 ph2_b vdd vdd sg13_hv_pmos w=2u l=1u

* wire load estimate
cw_a a vss 5f
* wire load estimate
cw_b b vss 5f
.ends clkgen_phases
