* Cherm harmonic-rejection I/Q mixer
.include cells/cherm_quadrature.sp
.subckt cherm VDD VSS RFP RFN CLK RST
+ TRIM_I_EARLY4 TRIM_I_EARLY3 TRIM_I_EARLY2 TRIM_I_EARLY1 TRIM_I_EARLY0
+ TRIM_I_LATE4 TRIM_I_LATE3 TRIM_I_LATE2 TRIM_I_LATE1 TRIM_I_LATE0
+ TRIM_Q_EARLY4 TRIM_Q_EARLY3 TRIM_Q_EARLY2 TRIM_Q_EARLY1 TRIM_Q_EARLY0
+ TRIM_Q_LATE4 TRIM_Q_LATE3 TRIM_Q_LATE2 TRIM_Q_LATE1 TRIM_Q_LATE0
+ IP IN QP QN

* bias and LO
XBIAS VDD VSS VBP VCM IBTI IBTQ cherm_bias
XLO VDD VSS CLK RST lo_ie_p lo_ie_n lo_ic_p lo_ic_n lo_il_p lo_il_n
+ lo_qe_p lo_qe_n lo_qc_p lo_qc_n lo_ql_p lo_ql_n cherm_lo

* I quadrature, early path clocked 45 degrees ahead of the center
XQI VDD VSS RFP RFN VBP cmo_i lo_ie_p lo_ie_n lo_ic_p lo_ic_n lo_il_p lo_il_n
+ TRIM_I_EARLY4 TRIM_I_EARLY3 TRIM_I_EARLY2 TRIM_I_EARLY1 TRIM_I_EARLY0
+ TRIM_I_LATE4 TRIM_I_LATE3 TRIM_I_LATE2 TRIM_I_LATE1 TRIM_I_LATE0 sum_i_p sum_i_n cherm_quadrature

* Q quadrature
XQQ VDD VSS RFP RFN VBP cmo_q lo_qe_p lo_qe_n lo_qc_p lo_qc_n lo_ql_p lo_ql_n
+ TRIM_Q_EARLY4 TRIM_Q_EARLY3 TRIM_Q_EARLY2 TRIM_Q_EARLY1 TRIM_Q_EARLY0
+ TRIM_Q_LATE4 TRIM_Q_LATE3 TRIM_Q_LATE2 TRIM_Q_LATE1 TRIM_Q_LATE0 sum_q_p sum_q_n cherm_quadrature

* TIAs
XTIAI VDD VSS sum_i_p sum_i_n IP IN VCM IBTI cherm_tia
XTIAQ VDD VSS sum_q_p sum_q_n QP QN VCM IBTQ cherm_tia

* quad-input reference, each TIA's output common mode through 40 kohm per side
* Return the quad-input resistors here rather than to VCM. The TIA settles up to 14 mV off VCM at
* the slow corners, so quad inputs held at VCM jumped when the LO started and the transconductor
* self-bias took about 100 ns to recover. No DC current flows here, so they start where they run.
XRCIP IP cmo_i VSS rppd w=0.5u l=77u b=0
XRCIN IN cmo_i VSS rppd w=0.5u l=77u b=0
XRCQP QP cmo_q VSS rppd w=0.5u l=77u b=0
XRCQN QN cmo_q VSS rppd w=0.5u l=77u b=0

* wire estimates, RF input across six transconductors
CWIRE_RFP RFP VSS 60f
CWIRE_RFN RFN VSS 60f

* wire estimates, LO lines from the buffers to the core, whose own LO wiring is extracted
CWIRE_LO_IE_P lo_ie_p VSS 20f
CWIRE_LO_IE_N lo_ie_n VSS 20f
CWIRE_LO_IC_P lo_ic_p VSS 20f
CWIRE_LO_IC_N lo_ic_n VSS 20f
CWIRE_LO_IL_P lo_il_p VSS 20f
CWIRE_LO_IL_N lo_il_n VSS 20f
CWIRE_LO_QE_P lo_qe_p VSS 20f
CWIRE_LO_QE_N lo_qe_n VSS 20f
CWIRE_LO_QC_P lo_qc_p VSS 20f
CWIRE_LO_QC_N lo_qc_n VSS 20f
CWIRE_LO_QL_P lo_ql_p VSS 20f
CWIRE_LO_QL_N lo_ql_n VSS 20f

.ends cherm
