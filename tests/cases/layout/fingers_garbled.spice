* A finger whose drain area is no number
.subckt pair a b g vss
X1 a g b vss sg13_hv_nmos ad=onep pd=2u as=3p ps=4u w=1u l=1u pre_layout=0
.ends pair
