* Cherm quadrature
.subckt cherm_quadrature VDD VSS RFP RFN VBP CMO LOP_E LON_E LOP_C LON_C LOP_L LON_L
+ TE4 TE3 TE2 TE1 TE0 TL4 TL3 TL2 TL1 TL0 SUMP SUMN

* drawn core, every transistor of the three paths and their quads
XCORE VDD VSS
+ gpp_e gnp_e gpn_e gnn_e gpp_c gnp_c gpn_c gnn_c gpp_l gnp_l gpn_l gnn_l
+ rawp_e rawn_e rawp_c rawn_c rawp_l rawn_l
+ inp_e inn_e inp_c inn_c inp_l inn_l SUMP SUMN
+ LOP_E LON_E LOP_C LON_C LOP_L LON_L
+ TE4 TE3 TE2 TE1 TE0 TL4 TL3 TL2 TL1 TL0 cherm_core

* input coupling, 1.0 pF per center gate node (about 20 times its gate load)
XCPP_C RFP gpp_c cap_cmim w=25.8u l=25.8u
XCNP_C RFP gnp_c cap_cmim w=25.8u l=25.8u
XCPN_C RFN gpn_c cap_cmim w=25.8u l=25.8u
XCNN_C RFN gnn_c cap_cmim w=25.8u l=25.8u

* outer input coupling scaled to the gate fingers (82 early, 69 late), so the divider matches the center path
XCPP_E RFP gpp_e cap_cmim w=25.8u l=24.89u
XCNP_E RFP gnp_e cap_cmim w=25.8u l=24.89u
XCPN_E RFN gpn_e cap_cmim w=25.8u l=24.89u
XCNN_E RFN gnn_e cap_cmim w=25.8u l=24.89u
XCPP_L RFP gpp_l cap_cmim w=25.8u l=20.94u
XCNP_L RFP gnp_l cap_cmim w=25.8u l=20.94u
XCPN_L RFN gpn_l cap_cmim w=25.8u l=20.94u
XCNN_L RFN gnn_l cap_cmim w=25.8u l=20.94u

* gate bias, 200 kohm each
* The resistors are this large because their noise current meets the 1 pF coupling. At 150 MHz
* they then add about a tenth of the source noise.
XRPP_C VBP gpp_c VSS rppd w=0.5u l=390u b=0
XRPN_C VBP gpn_c VSS rppd w=0.5u l=390u b=0
XRNP_C rawp_c gnp_c VSS rppd w=0.5u l=390u b=0
XRNN_C rawn_c gnn_c VSS rppd w=0.5u l=390u b=0
XRPP_E VBP gpp_e VSS rppd w=0.5u l=390u b=0
XRPN_E VBP gpn_e VSS rppd w=0.5u l=390u b=0
XRNP_E rawp_e gnp_e VSS rppd w=0.5u l=390u b=0
XRNN_E rawn_e gnn_e VSS rppd w=0.5u l=390u b=0
XRPP_L VBP gpp_l VSS rppd w=0.5u l=390u b=0
XRPN_L VBP gpn_l VSS rppd w=0.5u l=390u b=0
XRNP_L rawp_l gnp_l VSS rppd w=0.5u l=390u b=0
XRNN_L rawn_l gnn_l VSS rppd w=0.5u l=390u b=0

* output coupling, 0.5 pF per unit (8.5 pF center, 6.0 pF outer)
* Sized for 350 MHz rather than 150 MHz, because at 0.35 pF per unit the reactance alone kept the
* output resistance under 20 times the load.
XCOP_C rawp_c inp_c cap_cmim w=75.2u l=75.25u
XCON_C rawn_c inn_c cap_cmim w=75.2u l=75.25u
XCOP_E rawp_e inp_e cap_cmim w=63.2u l=63.2u
XCON_E rawn_e inn_e cap_cmim w=63.2u l=63.2u
XCOP_L rawp_l inp_l cap_cmim w=63.2u l=63.2u
XCON_L rawn_l inn_l cap_cmim w=63.2u l=63.2u

* center balance capacitors, 44 fF on each center quad input
* Each path's capacitance at its quad flips sign with its LO and shares charge with the
* summing node, which leaves a third- and fifth-harmonic residual that the path weights do not
* cancel. With the outer paths at 51 and 38 fixed fingers, about this much more on the center
* path cancels both residuals in the quadrature's switched model (README, Model). 44 rather
* than 50 fF centres the third residual between ss_hot and ff_cold.
XCB_P inp_c VSS cap_cmim w=5.41u l=5.41u
XCB_N inn_c VSS cap_cmim w=5.41u l=5.41u

* quad inputs held at the TIA's common mode (CMO), 100 kohm for the outer paths and 71 kohm for the center
* The quad side of each coupling capacitor has no DC path while the LO is stopped, so the
* operating point left it near ground and the first LO cycles pulled it to the summing nodes
* through the transconductor's self-bias loop, which took 200 ns to settle. The resistors start
* it where it runs. Their width scales with the path weight, so that their conductance and body
* capacitance per unit are equal in every path. Longer ones cost HR3 through their body
* capacitance, and shorter ones load the TIA input enough to droop the IF response at
* sf and 85 C.
XRQP_C inp_c CMO VSS rppd w=0.71u l=195u b=0
XRQN_C inn_c CMO VSS rppd w=0.71u l=195u b=0
XRQP_E inp_e CMO VSS rppd w=0.5u l=195u b=0
XRQN_E inn_e CMO VSS rppd w=0.5u l=195u b=0
XRQP_L inp_l CMO VSS rppd w=0.5u l=195u b=0
XRQN_L inn_l CMO VSS rppd w=0.5u l=195u b=0

* coupling network wire estimates, until the network is drawn
* cap_cmim carries no plate parasitic in the kit's model, so each bottom plate's load to
* substrate is added here from the Metal5 area (7.136 aF/um2) and perimeter (27.5 aF/um)
* capacitance, and every net between the core and a capacitor carries about 100 um of
* Metal3 (8 fF). The routing is the same length for every path, so it is not scaled per unit.

* input capacitor bottom plates on the RF pins, where the 50 ohm source absorbs them
CPLATE_CPP_C RFP VSS 7.6f
CPLATE_CNP_C RFP VSS 7.6f
CPLATE_CPN_C RFN VSS 7.6f
CPLATE_CNN_C RFN VSS 7.6f
CPLATE_CPP_E RFP VSS 7.4f
CPLATE_CNP_E RFP VSS 7.4f
CPLATE_CPN_E RFN VSS 7.4f
CPLATE_CNN_E RFN VSS 7.4f
CPLATE_CPP_L RFP VSS 6.4f
CPLATE_CNP_L RFP VSS 6.4f
CPLATE_CPN_L RFN VSS 6.4f
CPLATE_CNN_L RFN VSS 6.4f

* gate routing
CWIRE_GPP_C gpp_c VSS 8f
CWIRE_GNP_C gnp_c VSS 8f
CWIRE_GPN_C gpn_c VSS 8f
CWIRE_GNN_C gnn_c VSS 8f
CWIRE_GPP_E gpp_e VSS 8f
CWIRE_GNP_E gnp_e VSS 8f
CWIRE_GPN_E gpn_e VSS 8f
CWIRE_GNN_E gnn_e VSS 8f
CWIRE_GPP_L gpp_l VSS 8f
CWIRE_GNP_L gnp_l VSS 8f
CWIRE_GPN_L gpn_l VSS 8f
CWIRE_GNN_L gnn_l VSS 8f

* output capacitor bottom plates on the transconductor outputs, 48.7 fF center and 35.5 fF outer
* Both plate orientations were run at tt and cost the same within 0.05 dB of HR3. The plates sit
* here because this side read the higher HR3 and HR5 of the two.
CPLATE_COP_C rawp_c VSS 48.7f
CPLATE_CON_C rawn_c VSS 48.7f
CPLATE_COP_E rawp_e VSS 35.5f
CPLATE_CON_E rawn_e VSS 35.5f
CPLATE_COP_L rawp_l VSS 35.5f
CPLATE_CON_L rawn_l VSS 35.5f

* output routing, transconductor to capacitor and capacitor to quad
CWIRE_RAWP_C rawp_c VSS 8f
CWIRE_RAWN_C rawn_c VSS 8f
CWIRE_RAWP_E rawp_e VSS 8f
CWIRE_RAWN_E rawn_e VSS 8f
CWIRE_RAWP_L rawp_l VSS 8f
CWIRE_RAWN_L rawn_l VSS 8f
CWIRE_INP_C inp_c VSS 8f
CWIRE_INN_C inn_c VSS 8f
CWIRE_INP_E inp_e VSS 8f
CWIRE_INN_E inn_e VSS 8f
CWIRE_INP_L inp_l VSS 8f
CWIRE_INN_L inn_l VSS 8f
.ends cherm_quadrature
