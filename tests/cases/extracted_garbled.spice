* extracted netlist with an element that the merge cannot read
.subckt tiny D G S B
X0 D G S B sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.3q l=0.13u pre_layout=0
.ends tiny
