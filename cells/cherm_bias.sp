* Cherm constant-gm bias
.subckt cherm_bias VDD VSS VBP VCM IBTI IBTQ

* reference pair, K = 4, long for low drain sensitivity
XMN1 ngate ngate VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMN2 pgate ngate source VSS sg13_lv_nmos w=8u l=1u ng=4

* reference resistor, 5.8 kohm, same width and bends as the TIA feedback resistor
XRREF source VSS VSS rppd w=1u l=22u b=0

* PMOS mirror, 21 uA per branch at typical
XMP1 ngate pgate VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XMP2 pgate pgate VDD VDD sg13_lv_pmos w=4u l=1u ng=2

* start-up
* The weak pull-up holds the sense node high only while the reference pair is
* dark, and the sense device, a copy of the reference diode, drowns it once
* current flows. The injector then sits with its gate near 0 V and its source
* at the NMOS gate, so it leaks femtoamperes at every corner.
XMSU sense VSS VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1
XMSS sense ngate VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMSI pgate sense ngate VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* VBP replica, 2 x the reference for 40 uA into 8 fingers and headers
XMVN VBP ngate VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMVH header VSS VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=8
XMVF VBP VBP header VDD sg13_lv_pmos w=2.4u l=0.13u ng=8

* VBP decoupling to VDD, 4.5 pF
XCVBP VDD VBP cap_cmim w=55u l=55u

* TIA bias sinks, 2.5 x the reference for 53 uA each
XMTI IBTI ngate VSS VSS sg13_lv_nmos w=5u l=1u ng=5
XMTQ IBTQ ngate VSS VSS sg13_lv_nmos w=5u l=1u ng=5

* VCM divider, a quarter of VDD with 30 uA
* VCM follows VDD on purpose (0.27 V at 1.08 V), which keeps the switch gate
* drive and the TIA tail headroom at the low supply.
XRCT VDD VCM VSS rppd w=0.5u l=57u b=0
XRCB VCM VSS VSS rppd w=0.5u l=19u b=0
.ends cherm_bias
