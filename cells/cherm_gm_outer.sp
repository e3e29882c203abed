* Cherm outer transconductor
.subckt cherm_gm_outer VDD VSS RFP RFN VBP OUTP OUTN T4 T3 T2 T1 T0

* 44 fixed fingers
XFIXED VDD VSS GPP GNP GPN GNN RAWP RAWN VDD cherm_gm_slice fingers=44

* binary trim slices
XTRIM4 VDD VSS GPP GNP GPN GNN RAWP RAWN T4 cherm_gm_slice fingers=16
XTRIM3 VDD VSS GPP GNP GPN GNN RAWP RAWN T3 cherm_gm_slice fingers=8
XTRIM2 VDD VSS GPP GNP GPN GNN RAWP RAWN T2 cherm_gm_slice fingers=4
XTRIM1 VDD VSS GPP GNP GPN GNN RAWP RAWN T1 cherm_gm_slice fingers=2
XTRIM0 VDD VSS GPP GNP GPN GNN RAWP RAWN T0 cherm_gm_slice fingers=1

* input coupling scaled to 75 gate fingers, so the divider matches the center path
XCPP RFP GPP cap_cmim w=25.8u l=22.76u
XCNP RFP GNP cap_cmim w=25.8u l=22.76u
XCPN RFN GPN cap_cmim w=25.8u l=22.76u
XCNN RFN GNN cap_cmim w=25.8u l=22.76u

* gate bias, 200 kohm each
XRPP VBP GPP VSS rppd w=0.5u l=390u b=0
XRPN VBP GPN VSS rppd w=0.5u l=390u b=0
XRNP RAWP GNP VSS rppd w=0.5u l=390u b=0
XRNN RAWN GNN VSS rppd w=0.5u l=390u b=0

* output coupling, 6.0 pF (0.5 pF per unit)
XCOP RAWP OUTP cap_cmim w=63.2u l=63.2u
XCON RAWN OUTN cap_cmim w=63.2u l=63.2u
.ends cherm_gm_outer
