* Two parallel fingers drawn in opposite directions, a shorted dummy and one wire
.subckt pair a b g vss
X1 a g b vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=1u l=1u pre_layout=0
X2 b g a vss sg13_hv_nmos ad=5p pd=6u as=9p ps=12u w=1u l=1u pre_layout=0
X3 vss vss vss vss sg13_hv_nmos ad=1p pd=2u as=70p ps=300u w=1u l=1u pre_layout=0
X4 a g b vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=1u pre_layout=0
Cw0 a b 2.5e-15
.ends pair
