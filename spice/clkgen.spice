* Chopper clock generator
* clk (VDDL) -> own level shifter to 3.3 V -> two like rising-edge delays, one on each side of
* the shifter -> NOR latch -> cross-coupled NOR non-overlap with RC delays -> ph1, ph1_b, ph2,
* ph2_b. Each delay charges a cap_cmim through an rppd while its side is high and discharges it
* at once when the other side rises, so the flips after the rising and the falling clk edge both
* come from a rising RC edge through the same devices and share one delay. The latch sets on the
* delayed rising edge of clk and resets on that of its complement.
* ph1 high (straight) while the delayed clk is high; ph2 high (crossed) while it is low.
* The buffer's phases bph1 and bph2 repeat the same chain from the latch, about 1.5 us later.
* Flipping the buffer at the same instant as the CTIA turns the CTIA's step at det, which
* grows with the photocurrent, into an offset across the detector, a gain error of about 1%.
* A buffer that flips once det has settled follows the step and averages it away.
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

* rising-edge delay of clk, about 0.3 us
* set tau near 0.5 us with 2 pF
xrea lsd rca vss rppd w=0.5u l=480u
xcea rca vss cap_cmim w=36.5u l=36.5u
* discharge at once when the complement rises
xqa_n rca lsbd vss vss sg13_hv_nmos w=1u l=0.45u
* square the RC edge; long L limits crossing current
xsa1_n sqa rca vss vss sg13_hv_nmos w=0.5u l=2u
xsa1_p sqa rca vdd vdd sg13_hv_pmos w=1u l=2u
* restore polarity (ra rises one delay after clk)
xsa2_n ra sqa vss vss sg13_hv_nmos w=1u l=0.45u
xsa2_p ra sqa vdd vdd sg13_hv_pmos w=2u l=0.45u

* rising-edge delay of the complement, the same devices
xreb lsbd rcb vss rppd w=0.5u l=480u
xceb rcb vss cap_cmim w=36.5u l=36.5u
xqb_n rcb lsd vss vss sg13_hv_nmos w=1u l=0.45u
xsb1_n sqb rcb vss vss sg13_hv_nmos w=0.5u l=2u
xsb1_p sqb rcb vdd vdd sg13_hv_pmos w=1u l=2u
xsb2_n rb sqb vss vss sg13_hv_nmos w=1u l=0.45u
xsb2_p rb sqb vdd vdd sg13_hv_pmos w=2u l=0.45u

* latch: sd = nor(rb, sdb), sdb = nor(ra, sd)
* set sd on ra, reset on rb; ra and rb never overlap
xla_p1 nla1 rb vdd vdd sg13_hv_pmos w=4u l=0.45u
xla_p2 sd sdb nla1 vdd sg13_hv_pmos w=4u l=0.45u
xla_n1 sd rb vss vss sg13_hv_nmos w=1u l=0.45u
xla_n2 sd sdb vss vss sg13_hv_nmos w=1u l=0.45u
xlb_p1 nlb1 ra vdd vdd sg13_hv_pmos w=4u l=0.45u
xlb_p2 sdb sd nlb1 vdd sg13_hv_pmos w=4u l=0.45u
xlb_n1 sdb ra vss vss sg13_hv_nmos w=1u l=0.45u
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
* drive chopper gates; L 1u gives 2 to 3 ns edges with the CTIA, buffer and LPF choppers
xo1_n ph1_b a vss vss sg13_hv_nmos w=1u l=1u
xo1_p ph1_b a vdd vdd sg13_hv_pmos w=2u l=1u
xo2_n ph1 ph1_b vss vss sg13_hv_nmos w=1u l=1u
xo2_p ph1 ph1_b vdd vdd sg13_hv_pmos w=2u l=1u
xo3_n ph2_b b vss vss sg13_hv_nmos w=1u l=1u
xo3_p ph2_b b vdd vdd sg13_hv_pmos w=2u l=1u
xo4_n ph2 ph2_b vss vss sg13_hv_nmos w=1u l=1u
xo4_p ph2 ph2_b vdd vdd sg13_hv_pmos w=2u l=1u

* buffer phases: the same chain again from the latch
* rising-edge delay of sd, about 1.5 us
* set tau near 2.5 us with 5 pF
xrec sd rcc vss rppd w=0.5u l=960u
xcec rcc vss cap_cmim w=57.7u l=57.7u
* discharge at once when sdb rises
xqc_n rcc sdb vss vss sg13_hv_nmos w=1u l=0.45u
* square the RC edge; long L limits crossing current
xsc1_n sqc rcc vss vss sg13_hv_nmos w=0.5u l=2u
xsc1_p sqc rcc vdd vdd sg13_hv_pmos w=1u l=2u
xsc2_n rc sqc vss vss sg13_hv_nmos w=1u l=0.45u
xsc2_p rc sqc vdd vdd sg13_hv_pmos w=2u l=0.45u

* rising-edge delay of sdb, the same devices
xred sdb rcd vss rppd w=0.5u l=960u
xced rcd vss cap_cmim w=57.7u l=57.7u
xqd_n rcd sd vss vss sg13_hv_nmos w=1u l=0.45u
xsd1_n sqd rcd vss vss sg13_hv_nmos w=0.5u l=2u
xsd1_p sqd rcd vdd vdd sg13_hv_pmos w=1u l=2u
xsd2_n rd sqd vss vss sg13_hv_nmos w=1u l=0.45u
xsd2_p rd sqd vdd vdd sg13_hv_pmos w=2u l=0.45u

* latch: td = nor(rd, tdb), tdb = nor(rc, td)
xlc_p1 nlc1 rd vdd vdd sg13_hv_pmos w=4u l=0.45u
xlc_p2 td tdb nlc1 vdd sg13_hv_pmos w=4u l=0.45u
xlc_n1 td rd vss vss sg13_hv_nmos w=1u l=0.45u
xlc_n2 td tdb vss vss sg13_hv_nmos w=1u l=0.45u
xld_p1 nld1 rc vdd vdd sg13_hv_pmos w=4u l=0.45u
xld_p2 tdb td nld1 vdd sg13_hv_pmos w=4u l=0.45u
xld_n1 tdb rc vss vss sg13_hv_nmos w=1u l=0.45u
xld_n2 tdb td vss vss sg13_hv_nmos w=1u l=0.45u

* non-overlap: c = nor(tdb, dd), d = nor(td, cd)
xnc_p1 nc1 tdb vdd vdd sg13_hv_pmos w=4u l=0.45u
xnc_p2 c dd nc1 vdd sg13_hv_pmos w=4u l=0.45u
xnc_n1 c tdb vss vss sg13_hv_nmos w=1u l=0.45u
xnc_n2 c dd vss vss sg13_hv_nmos w=1u l=0.45u
xnd_p1 nd1 td vdd vdd sg13_hv_pmos w=4u l=0.45u
xnd_p2 d cd nd1 vdd sg13_hv_pmos w=4u l=0.45u
xnd_n1 d td vss vss sg13_hv_nmos w=1u l=0.45u
xnd_n2 d cd vss vss sg13_hv_nmos w=1u l=0.45u

* non-overlap delays, about 40 ns each
xdc1_n ci c vss vss sg13_hv_nmos w=1u l=0.45u
xdc1_p ci c vdd vdd sg13_hv_pmos w=2u l=0.45u
xrdc ci crc vss rppd w=0.5u l=115u
xcdc crc vss cap_cmim w=25.8u l=25.8u
xdc2_n cd crc vss vss sg13_hv_nmos w=1u l=0.45u
xdc2_p cd crc vdd vdd sg13_hv_pmos w=2u l=0.45u
xdd1_n di d vss vss sg13_hv_nmos w=1u l=0.45u
xdd1_p di d vdd vdd sg13_hv_pmos w=2u l=0.45u
xrdd di drc vss rppd w=0.5u l=115u
xcdd drc vss cap_cmim w=25.8u l=25.8u
xdd2_n dd drc vss vss sg13_hv_nmos w=1u l=0.45u
xdd2_p dd drc vdd vdd sg13_hv_pmos w=2u l=0.45u

* drive the buffer's chopper gates
xo5_n bph1_b c vss vss sg13_hv_nmos w=1u l=1u
xo5_p bph1_b c vdd vdd sg13_hv_pmos w=2u l=1u
xo6_n bph1 bph1_b vss vss sg13_hv_nmos w=1u l=1u
xo6_p bph1 bph1_b vdd vdd sg13_hv_pmos w=2u l=1u
xo7_n bph2_b d vss vss sg13_hv_nmos w=1u l=1u
xo7_p bph2_b d vdd vdd sg13_hv_pmos w=2u l=1u
xo8_n bph2 bph2_b vss vss sg13_hv_nmos w=1u l=1u
xo8_p bph2 bph2_b vdd vdd sg13_hv_pmos w=2u l=1u

* wire load estimates
* wire load estimate
cw_rca rca vss 10f
* wire load estimate
cw_rcb rcb vss 10f
* wire load estimate
cw_a a vss 5f
* wire load estimate
cw_b b vss 5f
* wire load estimate
cw_rcc rcc vss 10f
* wire load estimate
cw_rcd rcd vss 10f
* wire load estimate
cw_c c vss 5f
* wire load estimate
cw_d d vss 5f
.ends clkgen
