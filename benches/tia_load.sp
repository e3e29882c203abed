* Loaded TIA for IF response benches
.include cells/cherm_quadrature.sp
.subckt tia_load VDD VDDTIA INP INN OUTP OUTN

* bias
XBIAS VDD 0 vbp vcm ib ibq cherm_bias
XPQ ibq ibq VDD VDD sg13_lv_pmos w=4u l=0.26u ng=2

* device under test
XTIA VDDTIA 0 INP INN OUTP OUTN vcm ib cherm_tia
Cwire_inp INP 0 50f
Cwire_inn INN 0 50f

* transconductors and quads of one quadrature at mid-code, LO frozen on its LO+ half
XQUAD VDD 0 rfp rfn vbp cmo VDD 0 VDD 0 VDD 0
+ VDD 0 0 0 0 VDD 0 0 0 0 INP INN cherm_quadrature
RRFP rfp 0 50
RRFN rfn 0 50

* quad-input reference, the TIA's output common mode as in the top level
XRCP OUTP cmo 0 rppd w=0.5u l=77u b=0
XRCN OUTN cmo 0 rppd w=0.5u l=77u b=0

* output loads
RLP OUTP lp 100
CLP lp 0 1p
RLN OUTN ln 100
CLN ln 0 1p
.ends tia_load
