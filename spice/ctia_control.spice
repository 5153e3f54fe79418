* CTIA integrating switch and precharge
* The part of the CTIA that stays schematic beside the drawn ctia cell: s_int
* between Cint's bottom plate cp and out, its timing, and the precharge of cp.
.subckt ctia_control cp out vref rst pre vdd vss

* s_int and precharge
* x = rst and pre. While x is high the reset switch first discharges Cint with s_int still
* closed, so the frame's charge stays inside the loop of Cint and the reset switch and det hardly
* moves. Only when late, x delayed by about 0.7 us on its rising edge alone, is high does s_int
* open and the precharge switch take cp to vpre, a step from the det level that is the same
* every frame. late falls at once with x, the precharge switch opens with rst, and s_int closes
* about 10 ns after late falls, so it never closes while s_pre or s_rst still conduct and closes
* before ph1 loads out.
* make xb = nand(rst, pre)
xna_p1 xb rst vdd vdd sg13_hv_pmos w=1u l=0.45u
xna_p2 xb pre vdd vdd sg13_hv_pmos w=1u l=0.45u
xna_n1 xb rst nan vss sg13_hv_nmos w=1u l=0.45u
xna_n2 nan pre vss vss sg13_hv_nmos w=1u l=0.45u
* make x
xix_n x xb vss vss sg13_hv_nmos w=0.5u l=0.45u
xix_p x xb vdd vdd sg13_hv_pmos w=1u l=0.45u
* delay the rising edge of x; tau 1 us, discharged at once by xb
xrdy x late_rc vss rppd w=0.5u l=961u
xcdy late_rc vss cap_cmim w=36.5u l=36.5u
xqdy late_rc xb vss vss sg13_hv_nmos w=1u l=0.45u
* square the RC edge; long L limits crossing current
xsy_n late_b late_rc vss vss sg13_hv_nmos w=0.5u l=2u
xsy_p late_b late_rc vdd vdd sg13_hv_pmos w=1u l=2u
* make late
xiy_n late late_b vss vss sg13_hv_nmos w=0.5u l=0.45u
xiy_p late late_b vdd vdd sg13_hv_pmos w=1u l=0.45u
* delay late_b by about 10 ns; tau 12 ns
* The OTA runs open loop from the reset's end until s_int closes, so the
* delay covers only the turn-off of the reset and precharge gates.
xrdx late_b late_b_rc vss rppd w=0.5u l=48u
xcdx late_b_rc vss cap_cmim w=18.3u l=18.3u
* restore late, delayed
xid_n late_d late_b_rc vss vss sg13_hv_nmos w=0.5u l=0.45u
xid_p late_d late_b_rc vdd vdd sg13_hv_pmos w=1u l=0.45u
* make sint = nor(late, late_d)
xno_p1 non late vdd vdd sg13_hv_pmos w=2u l=0.45u
xno_p2 sint late_d non vdd sg13_hv_pmos w=2u l=0.45u
xno_n1 sint late vss vss sg13_hv_nmos w=0.5u l=0.45u
xno_n2 sint late_d vss vss sg13_hv_nmos w=0.5u l=0.45u
* make sint_b
xis_n sint_b sint vss vss sg13_hv_nmos w=0.5u l=0.45u
xis_p sint_b sint vdd vdd sg13_hv_pmos w=1u l=0.45u
* low Ron in the integrating path
xsi_n cp sint out vss sg13_hv_nmos w=4u l=0.45u
xsi_p cp sint_b out vdd sg13_hv_pmos w=8u l=0.45u

* precharge: cp to vpre while rst and late
* series NMOS; vpre near 0.8 V
xsp1 cp rst pm vss sg13_hv_nmos w=2u l=0.45u
xsp2 pm late vpre vss sg13_hv_nmos w=2u l=0.45u
* divide vref to 0.8 V at 0.83 uA
* vpre has no capacitor of its own: cp then moves from the det level to vpre with the
* divider's 260 kohm and Cint, about 3.7 us, a current that the OTA supplies to det without a
* step, and settles to the same level in every frame well before the release.
xrpt vref vpre vss rppd w=0.5u l=692u
xrpb vpre vss vss rppd w=0.5u l=1846u
.ends ctia_control
