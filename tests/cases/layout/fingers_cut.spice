* A netlist cut off before its end line
.subckt pair a b g vss
X1 a g b vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=1u l=1u pre_layout=0
