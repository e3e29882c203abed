* Cherm LO retiming flip-flop
.subckt cherm_lo_dff D CLK CLKB QN VDD VSS

* input latch, transparent while CLK is low and closed during evaluation
XMP1 a D VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 $ X must rise within the low phase at ss_hot
XMP2 X CLK a VDD sg13_lv_pmos w=3u l=0.13u ng=2
XMN1 X CLKB e VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMN2 e D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* evaluate stage
* B charges through the data device only after X rises, so a late data fall (q2n at ss_hot) left
* it lower and that output rose up to 4 ps early. A small clock-bar bleeder sets B instead.
XMP3 Y CLK VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 $ precharges about 20 fF within the low phase at ss_hot
XMN3 Y X b VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ Y must fall well ahead of the output pull-down, or a high output glitches
XMN4 b CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMN7 b CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 0.3u still left the 90 degree phase 1.7 ps early at ss_hot

* output stage, drives two buffer inputs (about 45 fF)
XMP4 QN Y VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XMN5 QN CLK c VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMN6 c Y VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
.ends cherm_lo_dff
