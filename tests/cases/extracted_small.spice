* tiny extracted netlist: two fingers of one device, one flipped, a shorted dummy and parallel capacitors
.subckt tiny D G S B
X0 D G S B sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.3u l=0.13u pre_layout=0
X1 S G D B sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X2 B B B B sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X3 D G S B sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.3u l=2u pre_layout=0
C0 D S 1f
C1 S D 2f
C2 G G 5f
.ends tiny
