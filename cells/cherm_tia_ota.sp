* Cherm TIA amplifier
.subckt cherm_tia_ota VDD VSS INP INN OUTP OUTN CMS VCM IB

* bias diode, takes the 53 uA reference sink
XMPB IB IB VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4

* tail, 12 x the diode for about 0.6 mA, wide for 0.2 V of headroom at ss_cold
XMT tail IB VDD VDD sg13_lv_pmos w=192u l=0.5u ng=48

* input pair, 0.5 um long and wide enough to stay near weak inversion at VCM
XM1P firstp INP tail VDD sg13_lv_pmos w=160u l=0.5u ng=32
XM1N firstn INN tail VDD sg13_lv_pmos w=160u l=0.5u ng=32

* first-stage loads, mirror the common-mode diode by 6.5, short for a fast mirror pole
XM3P firstp cmc VSS VSS sg13_lv_nmos w=12.4u l=0.26u ng=4
XM3N firstn cmc VSS VSS sg13_lv_nmos w=12.4u l=0.26u ng=4

* output drivers, about 0.6 mA, wide for a high second pole
XM5P OUTP firstp VSS VSS sg13_lv_nmos w=60u l=0.13u ng=30
XM5N OUTN firstn VSS VSS sg13_lv_nmos w=60u l=0.13u ng=30

* output sources, 0.6 mA each, which holds one TIA under 3 mW at ff_cold
XM6P OUTP IB VDD VDD sg13_lv_pmos w=108.8u l=0.26u ng=54
XM6N OUTN IB VDD VDD sg13_lv_pmos w=108.8u l=0.26u ng=54

* Miller capacitors, 0.8 pF for about 650 MHz of gm1/Cc
XCCP firstp zerop cap_cmim w=23u l=23u
XCCN firstn zeron cap_cmim w=23u l=23u

* zero resistors, about 2.5/gm5, move the right-half-plane zero into the left half
XRZP zerop OUTP VSS rppd w=2u l=2u b=0
XRZN zeron OUTN VSS rppd w=2u l=2u b=0

* common-mode pair, 2 x the diode, half into the load diode and a quarter into each first-stage output
* Feed the reference half of the pair into the first-stage outputs. A high
* output common mode then still pulls both outputs down while the input pair
* is cut off, so the loop cannot latch with every node at VDD.
XMCT cmtail IB VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XMC1 cmc CMS cmtail VDD sg13_lv_pmos w=10u l=0.5u ng=2
XMC2P firstp VCM cmtail VDD sg13_lv_pmos w=5u l=0.5u ng=1
XMC2N firstn VCM cmtail VDD sg13_lv_pmos w=5u l=0.5u ng=1
XMC3 cmc cmc VSS VSS sg13_lv_nmos w=2u l=0.26u ng=1
.ends cherm_tia_ota
