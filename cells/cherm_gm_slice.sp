* Cherm transconductor slice
.subckt cherm_gm_slice VDD VSS GPP GNP GPN GNN OUTP OUTN EN fingers=5

* enable inverter for the header gate
XMEP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* shared header, 0.6 um per finger and side as in the bias replica
XMH HEAD ENB VDD VDD sg13_lv_pmos w={1.2u*fingers} l=0.13u ng={2*fingers}

* PMOS fingers, 0.3 um each, about 5 uA mirrored from VBP
XMPP OUTP GPP HEAD VDD sg13_lv_pmos w={0.3u*fingers} l=0.13u ng={fingers}
XMPN OUTN GPN HEAD VDD sg13_lv_pmos w={0.3u*fingers} l=0.13u ng={fingers}

* NMOS fingers, 0.3 um each to match the PMOS gate load
XMNP OUTP GNP SRCP VSS sg13_lv_nmos w={0.3u*fingers} l=0.13u ng={fingers}
XMNN OUTN GNN SRCN VSS sg13_lv_nmos w={0.3u*fingers} l=0.13u ng={fingers}

* footers, one per side
* The footers are kept apart and long (0.3/2.0 um, about 0.1 V drop) on purpose. Their on-resistance
* degenerates the NMOS to roughly a third of its gm, because the PMOS alone already gives 0.2 mS per unit.
XMFP SRCP EN VSS VSS sg13_lv_nmos w={0.3u*fingers} l=2.0u ng={fingers}
XMFN SRCN EN VSS VSS sg13_lv_nmos w={0.3u*fingers} l=2.0u ng={fingers}
.ends cherm_gm_slice
