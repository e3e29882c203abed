* Cherm LO inverter
.subckt cherm_lo_inv A Y VDD VSS wn=1u wp=2u ngn=1 ngp=1

* minimum length for speed, widths set by each instance in cherm_lo
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ngp}
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}
.ends cherm_lo_inv
