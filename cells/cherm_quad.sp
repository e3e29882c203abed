* Cherm passive switching quad
.subckt cherm_quad INP INN OUTP OUTN LOP LON VSS units=17 ng=10

* switches, 1.2 um of width per unit of path weight
* R_on near 60 ohm for the 17-unit center quad at 0.9 V of gate drive
XMPP INP LOP OUTP VSS sg13_lv_nmos w={1.2u*units} l=0.13u ng={ng}
XMNN INN LOP OUTN VSS sg13_lv_nmos w={1.2u*units} l=0.13u ng={ng}
XMPN INP LON OUTN VSS sg13_lv_nmos w={1.2u*units} l=0.13u ng={ng}
XMNP INN LON OUTP VSS sg13_lv_nmos w={1.2u*units} l=0.13u ng={ng}
.ends cherm_quad
