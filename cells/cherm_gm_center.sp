* Cherm center transconductor
.subckt cherm_gm_center VDD VSS RFP RFN VBP OUTP OUTN

* 85 fingers, always on
XSLICE VDD VSS GPP GNP GPN GNN RAWP RAWN VDD cherm_gm_slice fingers=85

* input coupling, 1.0 pF per gate node (about 20 times its gate load)
XCPP RFP GPP cap_cmim w=25.8u l=25.8u
XCNP RFP GNP cap_cmim w=25.8u l=25.8u
XCPN RFN GPN cap_cmim w=25.8u l=25.8u
XCNN RFN GNN cap_cmim w=25.8u l=25.8u

* gate bias, 200 kohm each
* The resistors are this large because their noise current meets the 1 pF coupling. At 150 MHz
* they then add about a tenth of the source noise.
XRPP VBP GPP VSS rppd w=0.5u l=390u b=0
XRPN VBP GPN VSS rppd w=0.5u l=390u b=0
XRNP RAWP GNP VSS rppd w=0.5u l=390u b=0
XRNN RAWN GNN VSS rppd w=0.5u l=390u b=0

* output coupling, 8.5 pF (0.5 pF per unit)
* Sized for 350 MHz rather than 150 MHz, because at 0.35 pF per unit the reactance alone kept the
* output resistance under 20 times the load.
XCOP RAWP OUTP cap_cmim w=75.2u l=75.25u
XCON RAWN OUTN cap_cmim w=75.2u l=75.25u
.ends cherm_gm_center
