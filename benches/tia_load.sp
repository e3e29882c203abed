* Loaded TIA for IF response benches
.subckt tia_load VDD VDDTIA INP INN OUTP OUTN

* bias
XBIAS VDD 0 vbp vcm ib ibq cherm_bias
XPQ ibq ibq VDD VDD sg13_lv_pmos w=4u l=0.26u ng=2
VGM vgm 0 0.5

* device under test
XTIA VDDTIA 0 INP INN OUTP OUTN vcm ib cherm_tia
Cwire_inp INP 0 50f
Cwire_inn INN 0 50f

* quads with a frozen LO
XQE a_p a_n INP INN VDD 0 0 cherm_quad units=12 ng=8
XQC b_p b_n INP INN VDD 0 0 cherm_quad units=17 ng=10
XQL c_p c_n INP INN VDD 0 0 cherm_quad units=12 ng=8

* coupling and transconductor output resistance
XCAP a_p ta_p cap_cmim w=51.6u l=51.6u
XCAN a_n ta_n cap_cmim w=51.6u l=51.6u
XCBP b_p tb_p cap_cmim w=63.2u l=63.2u
XCBN b_n tb_n cap_cmim w=63.2u l=63.2u
XCCP c_p tc_p cap_cmim w=51.6u l=51.6u
XCCN c_n tc_n cap_cmim w=51.6u l=51.6u
RAP ta_p vgm 3k
RAN ta_n vgm 3k
RBP tb_p vgm 2k
RBN tb_n vgm 2k
RCP tc_p vgm 3k
RCN tc_n vgm 3k

* output loads
RLP OUTP lp 100
CLP lp 0 1p
RLN OUTN ln 100
CLN ln 0 1p
.ends tia_load
