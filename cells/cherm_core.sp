* Cherm quadrature core
.subckt cherm_core VDD VSS
+ GPP_E GNP_E GPN_E GNN_E GPP_C GNP_C GPN_C GNN_C GPP_L GNP_L GPN_L GNN_L
+ RAWP_E RAWN_E RAWP_C RAWN_C RAWP_L RAWN_L
+ INP_E INN_E INP_C INN_C INP_L INN_L SUMP SUMN
+ LOP_E LON_E LOP_C LON_C LOP_L LON_L
+ TE4 TE3 TE2 TE1 TE0 TL4 TL3 TL2 TL1 TL0

* center path, 85 fingers (17 units), always on
* A finger is a 0.3/0.13 um PMOS under a 1.2 um header (two gates) and a 0.3/0.13 um NMOS
* over a 0.3/2.0 um footer. The long footer degenerates the NMOS to about a third of its gm.
XMH_C head_C VSS VDD VDD sg13_lv_pmos w=102u l=0.13u ng=170
XMPP_C RAWP_C GPP_C head_C VDD sg13_lv_pmos w=25.5u l=0.13u ng=85
XMPN_C RAWN_C GPN_C head_C VDD sg13_lv_pmos w=25.5u l=0.13u ng=85
XMNP_C RAWP_C GNP_C srcp_C VSS sg13_lv_nmos w=25.5u l=0.13u ng=85
XMNN_C RAWN_C GNN_C srcn_C VSS sg13_lv_nmos w=25.5u l=0.13u ng=85
XMFP_C srcp_C VDD VSS VSS sg13_lv_nmos w=25.5u l=2u ng=85
XMFN_C srcn_C VDD VSS VSS sg13_lv_nmos w=25.5u l=2u ng=85

* early path, 51 fixed fingers and trim slices of 16, 8, 4, 2 and 1
* Seven fingers over the 44 of a 12-unit path, and six fewer on the late path, cancel the
* residual that the paths' capacitance leaves through the summing node, with the center
* balance capacitors of the quadrature. The late path sits one finger over the typical null,
* which centres the residual between the slow and the fast corners.
XMH_E head_E VSS VDD VDD sg13_lv_pmos w=61.2u l=0.13u ng=102
XMPP_E RAWP_E GPP_E head_E VDD sg13_lv_pmos w=15.3u l=0.13u ng=51
XMPN_E RAWN_E GPN_E head_E VDD sg13_lv_pmos w=15.3u l=0.13u ng=51
XMNP_E RAWP_E GNP_E srcp_E VSS sg13_lv_nmos w=15.3u l=0.13u ng=51
XMNN_E RAWN_E GNN_E srcn_E VSS sg13_lv_nmos w=15.3u l=0.13u ng=51
XMFP_E srcp_E VDD VSS VSS sg13_lv_nmos w=15.3u l=2u ng=51
XMFN_E srcn_E VDD VSS VSS sg13_lv_nmos w=15.3u l=2u ng=51

* early trim slice 4, 16 fingers, header and footers off with its bit
XMEP_E4 enb_E4 TE4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN_E4 enb_E4 TE4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH_E4 head_E4 enb_E4 VDD VDD sg13_lv_pmos w=19.2u l=0.13u ng=32
XMPP_E4 RAWP_E GPP_E head_E4 VDD sg13_lv_pmos w=4.8u l=0.13u ng=16
XMPN_E4 RAWN_E GPN_E head_E4 VDD sg13_lv_pmos w=4.8u l=0.13u ng=16
XMNP_E4 RAWP_E GNP_E srcp_E4 VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
XMNN_E4 RAWN_E GNN_E srcn_E4 VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
XMFP_E4 srcp_E4 TE4 VSS VSS sg13_lv_nmos w=4.8u l=2u ng=16
XMFN_E4 srcn_E4 TE4 VSS VSS sg13_lv_nmos w=4.8u l=2u ng=16

* early trim slice 3, 8 fingers, header and footers off with its bit
XMEP_E3 enb_E3 TE3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN_E3 enb_E3 TE3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH_E3 head_E3 enb_E3 VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=16
XMPP_E3 RAWP_E GPP_E head_E3 VDD sg13_lv_pmos w=2.4u l=0.13u ng=8
XMPN_E3 RAWN_E GPN_E head_E3 VDD sg13_lv_pmos w=2.4u l=0.13u ng=8
XMNP_E3 RAWP_E GNP_E srcp_E3 VSS sg13_lv_nmos w=2.4u l=0.13u ng=8
XMNN_E3 RAWN_E GNN_E srcn_E3 VSS sg13_lv_nmos w=2.4u l=0.13u ng=8
XMFP_E3 srcp_E3 TE3 VSS VSS sg13_lv_nmos w=2.4u l=2u ng=8
XMFN_E3 srcn_E3 TE3 VSS VSS sg13_lv_nmos w=2.4u l=2u ng=8

* early trim slice 2, 4 fingers, header and footers off with its bit
XMEP_E2 enb_E2 TE2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN_E2 enb_E2 TE2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH_E2 head_E2 enb_E2 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=8
XMPP_E2 RAWP_E GPP_E head_E2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=4
XMPN_E2 RAWN_E GPN_E head_E2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=4
XMNP_E2 RAWP_E GNP_E srcp_E2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=4
XMNN_E2 RAWN_E GNN_E srcn_E2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=4
XMFP_E2 srcp_E2 TE2 VSS VSS sg13_lv_nmos w=1.2u l=2u ng=4
XMFN_E2 srcn_E2 TE2 VSS VSS sg13_lv_nmos w=1.2u l=2u ng=4

* early trim slice 1, 2 fingers, header and footers off with its bit
XMEP_E1 enb_E1 TE1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN_E1 enb_E1 TE1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH_E1 head_E1 enb_E1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=4
XMPP_E1 RAWP_E GPP_E head_E1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=2
XMPN_E1 RAWN_E GPN_E head_E1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=2
XMNP_E1 RAWP_E GNP_E srcp_E1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMNN_E1 RAWN_E GNN_E srcn_E1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMFP_E1 srcp_E1 TE1 VSS VSS sg13_lv_nmos w=0.6u l=2u ng=2
XMFN_E1 srcn_E1 TE1 VSS VSS sg13_lv_nmos w=0.6u l=2u ng=2

* early trim slice 0, 1 finger, header and footers off with its bit
XMEP_E0 enb_E0 TE0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN_E0 enb_E0 TE0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH_E0 head_E0 enb_E0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=2
XMPP_E0 RAWP_E GPP_E head_E0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPN_E0 RAWN_E GPN_E head_E0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNP_E0 RAWP_E GNP_E srcp_E0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNN_E0 RAWN_E GNN_E srcn_E0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMFP_E0 srcp_E0 TE0 VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
XMFN_E0 srcn_E0 TE0 VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1

* late path, 38 fixed fingers and trim slices of 16, 8, 4, 2 and 1
XMH_L head_L VSS VDD VDD sg13_lv_pmos w=45.6u l=0.13u ng=76
XMPP_L RAWP_L GPP_L head_L VDD sg13_lv_pmos w=11.4u l=0.13u ng=38
XMPN_L RAWN_L GPN_L head_L VDD sg13_lv_pmos w=11.4u l=0.13u ng=38
XMNP_L RAWP_L GNP_L srcp_L VSS sg13_lv_nmos w=11.4u l=0.13u ng=38
XMNN_L RAWN_L GNN_L srcn_L VSS sg13_lv_nmos w=11.4u l=0.13u ng=38
XMFP_L srcp_L VDD VSS VSS sg13_lv_nmos w=11.4u l=2u ng=38
XMFN_L srcn_L VDD VSS VSS sg13_lv_nmos w=11.4u l=2u ng=38

* late trim slice 4, 16 fingers, header and footers off with its bit
XMEP_L4 enb_L4 TL4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN_L4 enb_L4 TL4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH_L4 head_L4 enb_L4 VDD VDD sg13_lv_pmos w=19.2u l=0.13u ng=32
XMPP_L4 RAWP_L GPP_L head_L4 VDD sg13_lv_pmos w=4.8u l=0.13u ng=16
XMPN_L4 RAWN_L GPN_L head_L4 VDD sg13_lv_pmos w=4.8u l=0.13u ng=16
XMNP_L4 RAWP_L GNP_L srcp_L4 VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
XMNN_L4 RAWN_L GNN_L srcn_L4 VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
XMFP_L4 srcp_L4 TL4 VSS VSS sg13_lv_nmos w=4.8u l=2u ng=16
XMFN_L4 srcn_L4 TL4 VSS VSS sg13_lv_nmos w=4.8u l=2u ng=16

* late trim slice 3, 8 fingers, header and footers off with its bit
XMEP_L3 enb_L3 TL3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN_L3 enb_L3 TL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH_L3 head_L3 enb_L3 VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=16
XMPP_L3 RAWP_L GPP_L head_L3 VDD sg13_lv_pmos w=2.4u l=0.13u ng=8
XMPN_L3 RAWN_L GPN_L head_L3 VDD sg13_lv_pmos w=2.4u l=0.13u ng=8
XMNP_L3 RAWP_L GNP_L srcp_L3 VSS sg13_lv_nmos w=2.4u l=0.13u ng=8
XMNN_L3 RAWN_L GNN_L srcn_L3 VSS sg13_lv_nmos w=2.4u l=0.13u ng=8
XMFP_L3 srcp_L3 TL3 VSS VSS sg13_lv_nmos w=2.4u l=2u ng=8
XMFN_L3 srcn_L3 TL3 VSS VSS sg13_lv_nmos w=2.4u l=2u ng=8

* late trim slice 2, 4 fingers, header and footers off with its bit
XMEP_L2 enb_L2 TL2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN_L2 enb_L2 TL2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH_L2 head_L2 enb_L2 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=8
XMPP_L2 RAWP_L GPP_L head_L2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=4
XMPN_L2 RAWN_L GPN_L head_L2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=4
XMNP_L2 RAWP_L GNP_L srcp_L2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=4
XMNN_L2 RAWN_L GNN_L srcn_L2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=4
XMFP_L2 srcp_L2 TL2 VSS VSS sg13_lv_nmos w=1.2u l=2u ng=4
XMFN_L2 srcn_L2 TL2 VSS VSS sg13_lv_nmos w=1.2u l=2u ng=4

* late trim slice 1, 2 fingers, header and footers off with its bit
XMEP_L1 enb_L1 TL1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN_L1 enb_L1 TL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH_L1 head_L1 enb_L1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=4
XMPP_L1 RAWP_L GPP_L head_L1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=2
XMPN_L1 RAWN_L GPN_L head_L1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=2
XMNP_L1 RAWP_L GNP_L srcp_L1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMNN_L1 RAWN_L GNN_L srcn_L1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMFP_L1 srcp_L1 TL1 VSS VSS sg13_lv_nmos w=0.6u l=2u ng=2
XMFN_L1 srcn_L1 TL1 VSS VSS sg13_lv_nmos w=0.6u l=2u ng=2

* late trim slice 0, 1 finger, header and footers off with its bit
XMEP_L0 enb_L0 TL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN_L0 enb_L0 TL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMH_L0 head_L0 enb_L0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=2
XMPP_L0 RAWP_L GPP_L head_L0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPN_L0 RAWN_L GPN_L head_L0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNP_L0 RAWP_L GNP_L srcp_L0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNN_L0 RAWN_L GNN_L srcn_L0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMFP_L0 srcp_L0 TL0 VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
XMFN_L0 srcn_L0 TL0 VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1

* quads, 1.2 um of switch per unit of path weight
XSPP_E INP_E LOP_E SUMP VSS sg13_lv_nmos w=14.4u l=0.13u ng=8
XSNN_E INN_E LOP_E SUMN VSS sg13_lv_nmos w=14.4u l=0.13u ng=8
XSPN_E INP_E LON_E SUMN VSS sg13_lv_nmos w=14.4u l=0.13u ng=8
XSNP_E INN_E LON_E SUMP VSS sg13_lv_nmos w=14.4u l=0.13u ng=8
XSPP_C INP_C LOP_C SUMP VSS sg13_lv_nmos w=20.4u l=0.13u ng=10
XSNN_C INN_C LOP_C SUMN VSS sg13_lv_nmos w=20.4u l=0.13u ng=10
XSPN_C INP_C LON_C SUMN VSS sg13_lv_nmos w=20.4u l=0.13u ng=10
XSNP_C INN_C LON_C SUMP VSS sg13_lv_nmos w=20.4u l=0.13u ng=10
XSPP_L INP_L LOP_L SUMP VSS sg13_lv_nmos w=14.4u l=0.13u ng=8
XSNN_L INN_L LOP_L SUMN VSS sg13_lv_nmos w=14.4u l=0.13u ng=8
XSPN_L INP_L LON_L SUMN VSS sg13_lv_nmos w=14.4u l=0.13u ng=8
XSNP_L INN_L LON_L SUMP VSS sg13_lv_nmos w=14.4u l=0.13u ng=8
.ends cherm_core
