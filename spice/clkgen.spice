* Chopper clock generator
* clk (VDDL) -> own level shifter to 3.3 V -> rppd/cap_cmim RC delay -> inverter chain ->
* cross-coupled NOR non-overlap with RC delays -> ph1, ph1_b, ph2, ph2_b.
* ph1 high (straight) while the delayed clk is high; ph2 high (crossed) while it is low.
.subckt clkgen clk ph1 ph1_b ph2 ph2_b vdd vddl vss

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
* buffer shifter output (ls follows clk)
xb1_n lsi ls vss vss sg13_hv_nmos w=1u l=0.45u
xb1_p lsi ls vdd vdd sg13_hv_pmos w=2u l=0.45u
xb2_n lsd lsi vss vss sg13_hv_nmos w=1u l=0.45u
xb2_p lsd lsi vdd vdd sg13_hv_pmos w=2u l=0.45u

* RC delay, about 0.5 us
* set tau near 0.5 us with 2 pF
xrd lsd rc vss rppd w=0.5u l=480u
xcd rc vss cap_cmim w=36.5u l=36.5u

* square the RC edge
* square slow edge; long L limits crossing current
xs1_n sq rc vss vss sg13_hv_nmos w=0.5u l=2u
xs1_p sq rc vdd vdd sg13_hv_pmos w=1u l=2u
* sharpen edge
xs2_n sqb sq vss vss sg13_hv_nmos w=0.5u l=0.45u
xs2_p sqb sq vdd vdd sg13_hv_pmos w=1u l=0.45u
* invert again (sdb is inverted rc)
xs3_n sdb sqb vss vss sg13_hv_nmos w=1u l=0.45u
xs3_p sdb sqb vdd vdd sg13_hv_pmos w=2u l=0.45u
* restore polarity (sd follows clk, delayed)
xi1_n sd sdb vss vss sg13_hv_nmos w=1u l=0.45u
xi1_p sd sdb vdd vdd sg13_hv_pmos w=2u l=0.45u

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
* drive chopper gates; L 1u slows edges to about 10 ns
xo1_n ph1_b a vss vss sg13_hv_nmos w=1u l=1u
xo1_p ph1_b a vdd vdd sg13_hv_pmos w=2u l=1u
xo2_n ph1 ph1_b vss vss sg13_hv_nmos w=1u l=1u
xo2_p ph1 ph1_b vdd vdd sg13_hv_pmos w=2u l=1u
xo3_n ph2_b b vss vss sg13_hv_nmos w=1u l=1u
xo3_p ph2_b b vdd vdd sg13_hv_pmos w=2u l=1u
xo4_n ph2 ph2_b vss vss sg13_hv_nmos w=1u l=1u
xo4_p ph2 ph2_b vdd vdd sg13_hv_pmos w=2u l=1u

* wire load estimates
* wire load estimate
cw_rc rc vss 10f
* wire load estimate
cw_a a vss 5f
* wire load estimate
cw_b b vss 5f
.ends clkgen
