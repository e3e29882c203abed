* Cherm I quadrature through the drawn core at fLO 0.35 GHz
.include cells/cherm_bias.sp
.include cells/cherm_lo_inv.sp
.include cells/cherm_lo_dff.sp
.include cells/cherm_lo.sp
.include cells/cherm_tia_ota.sp
.include cells/cherm_tia_net.sp
.include cells/cherm_tia.sp
.include cells/cherm_quadrature.sp

* wanted tone alone on IF bin 2 of fLO/64
.param flo=0.35e9
.param fbin={flo/64}
.param amp_wanted=10m

* supply
VDD VDD 0 dc {vdd}

* 8 fLO clock through 50 ohm with 40 ps edges, reset released after 1 ns
BCLK clk_source 0 v = {vdd}/2*(1+tanh(3.13*sin(2*pi*8*{flo}*time-pi/2)))
RCLK clk_source CLK 50
VRST rst_source 0 pwl(0 {vdd} 1n {vdd} 1.04n 0)
RRST rst_source RST 50

* RF input, 100 ohm differential source
VRFP rfp_source 0 dc 0 sin(0 {amp_wanted/2} {66*fbin} 0 0 0)
RRFP rfp_source RFP 50
VRFN rfn_source 0 dc 0 sin(0 {amp_wanted/2} {66*fbin} 0 0 180)
RRFN rfn_source RFN 50

* trim words at mid-code 10000, shared by both quadratures
VT4 trim4 0 dc {vdd}
VT3 trim3 0 dc 0
VT2 trim2 0 dc 0
VT1 trim1 0 dc 0
VT0 trim0 0 dc 0

* bias and LO generator
XBIAS VDD 0 VBP VCM IBTI IBTQ cherm_bias
XLO VDD 0 CLK RST lo_ie_p lo_ie_n lo_ic_p lo_ic_n lo_il_p lo_il_n
+ lo_qe_p lo_qe_n lo_qc_p lo_qc_n lo_ql_p lo_ql_n cherm_lo

* I quadrature under test, and the Q quadrature as the real load of the LO generator
XQI VDD 0 RFP RFN VBP cmo_i lo_ie_p lo_ie_n lo_ic_p lo_ic_n lo_il_p lo_il_n
+ trim4 trim3 trim2 trim1 trim0 trim4 trim3 trim2 trim1 trim0 sum_i_p sum_i_n cherm_quadrature
XQQ VDD 0 RFP RFN VBP cmo_q lo_qe_p lo_qe_n lo_qc_p lo_qc_n lo_ql_p lo_ql_n
+ trim4 trim3 trim2 trim1 trim0 trim4 trim3 trim2 trim1 trim0 sum_q_p sum_q_n cherm_quadrature

* TIAs
XTIAI VDD 0 sum_i_p sum_i_n IP IN VCM IBTI cherm_tia
XTIAQ VDD 0 sum_q_p sum_q_n QP QN VCM IBTQ cherm_tia

* quad-input references, each TIA's output common mode as in the top level
XRCIP IP cmo_i 0 rppd w=0.5u l=77u b=0
XRCIN IN cmo_i 0 rppd w=0.5u l=77u b=0
XRCQP QP cmo_q 0 rppd w=0.5u l=77u b=0
XRCQN QN cmo_q 0 rppd w=0.5u l=77u b=0

* wire estimates outside the core: RF input to six transconductors, LO buffers to the cores
* The summing nodes and the LO lines inside the core come from its extraction.
CWIRE_RFP RFP 0 60f
CWIRE_RFN RFN 0 60f
CWIRE_LO_IE_P lo_ie_p 0 20f
CWIRE_LO_IE_N lo_ie_n 0 20f
CWIRE_LO_IC_P lo_ic_p 0 20f
CWIRE_LO_IC_N lo_ic_n 0 20f
CWIRE_LO_IL_P lo_il_p 0 20f
CWIRE_LO_IL_N lo_il_n 0 20f
CWIRE_LO_QE_P lo_qe_p 0 20f
CWIRE_LO_QE_N lo_qe_n 0 20f
CWIRE_LO_QC_P lo_qc_p 0 20f
CWIRE_LO_QC_N lo_qc_n 0 20f
CWIRE_LO_QL_P lo_ql_p 0 20f
CWIRE_LO_QL_N lo_ql_n 0 20f

* ADC-like load, 100 ohm and 1 pF per side
RLIP IP load_ip 100
CLIP load_ip 0 1p
RLIN IN load_in 100
CLIN load_in 0 1p
RLQP QP load_qp 100
CLQP load_qp 0 1p
RLQN QN load_qn 100
CLQN load_qn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU, because the two extracted cores make the matrix large; this deck runs no .noise
option method=gear rshunt=1e9 klu

* settle for 20 ns, then one window of 32 LO cycles, whose bin 1 holds the wanted tone
save v(ip) v(in) v(rfp) v(rfn)
tran 2p 112n 0 10p
rusage all

let vi = v(ip) - v(in)
let vrf = v(rfp) - v(rfn)
wrdata wanted.txt vi vrf

* report the simulator's own CPU time, which its usage report does not give
set simulator = $$
echo "simulator process status:"
shell cat /proc/$simulator/stat
.endc
.end
