* Cherm chain testbench circuit
.include cells/cherm.sp

* tone plan: wanted on IF bin 2, third harmonic on bin 3, fifth on bin 5 of fLO/64
.param flo=0.35e9
.param fbin={flo/64}
.param amp_wanted=10m amp_third=10m amp_fifth=10m

* supply
VDD VDD 0 dc {vdd}

* 8 fLO clock through 50 ohm, reset released after 1 ns
* The clock is a tanh-shaped square wave with 40 ps edges (10 to 90%), starting low. A pulse source
* would put four breakpoints in every clock period and cost the run a fifth more time points.
BCLK clk_source 0 v = {vdd}/2*(1+tanh(3.13*sin(2*pi*8*{flo}*time-pi/2)))
RCLK clk_source CLK 50
VRST rst_source 0 pwl(0 {vdd} 1n {vdd} 1.04n 0)
RRST rst_source RST 50

* RF tones, 100 ohm differential source
VRFP1 rfp_1 0 dc 0 sin(0 {amp_wanted/2} {66*fbin} 0 0 0)
VRFP3 rfp_3 rfp_1 dc 0 sin(0 {amp_third/2} {195*fbin} 0 0 0)
VRFP5 rfp_5 rfp_3 dc 0 sin(0 {amp_fifth/2} {325*fbin} 0 0 0)
RRFP rfp_5 RFP 50
VRFN1 rfn_1 0 dc 0 sin(0 {amp_wanted/2} {66*fbin} 0 0 180)
VRFN3 rfn_3 rfn_1 dc 0 sin(0 {amp_third/2} {195*fbin} 0 0 180)
VRFN5 rfn_5 rfn_3 dc 0 sin(0 {amp_fifth/2} {325*fbin} 0 0 180)
RRFN rfn_5 RFN 50

* static trim words at mid-code 10000
VTIE4 TRIM_I_EARLY4 0 dc {vdd}
VTIE3 TRIM_I_EARLY3 0 dc 0
VTIE2 TRIM_I_EARLY2 0 dc 0
VTIE1 TRIM_I_EARLY1 0 dc 0
VTIE0 TRIM_I_EARLY0 0 dc 0
VTIL4 TRIM_I_LATE4 0 dc {vdd}
VTIL3 TRIM_I_LATE3 0 dc 0
VTIL2 TRIM_I_LATE2 0 dc 0
VTIL1 TRIM_I_LATE1 0 dc 0
VTIL0 TRIM_I_LATE0 0 dc 0
VTQE4 TRIM_Q_EARLY4 0 dc {vdd}
VTQE3 TRIM_Q_EARLY3 0 dc 0
VTQE2 TRIM_Q_EARLY2 0 dc 0
VTQE1 TRIM_Q_EARLY1 0 dc 0
VTQE0 TRIM_Q_EARLY0 0 dc 0
VTQL4 TRIM_Q_LATE4 0 dc {vdd}
VTQL3 TRIM_Q_LATE3 0 dc 0
VTQL2 TRIM_Q_LATE2 0 dc 0
VTQL1 TRIM_Q_LATE1 0 dc 0
VTQL0 TRIM_Q_LATE0 0 dc 0

* mixer
XDUT VDD 0 RFP RFN CLK RST
+ TRIM_I_EARLY4 TRIM_I_EARLY3 TRIM_I_EARLY2 TRIM_I_EARLY1 TRIM_I_EARLY0
+ TRIM_I_LATE4 TRIM_I_LATE3 TRIM_I_LATE2 TRIM_I_LATE1 TRIM_I_LATE0
+ TRIM_Q_EARLY4 TRIM_Q_EARLY3 TRIM_Q_EARLY2 TRIM_Q_EARLY1 TRIM_Q_EARLY0
+ TRIM_Q_LATE4 TRIM_Q_LATE3 TRIM_Q_LATE2 TRIM_Q_LATE1 TRIM_Q_LATE0
+ IP IN QP QN cherm

* ADC-like load, 100 ohm and 1 pF per side
RLIP IP load_ip 100
CLIP load_ip 0 1p
RLIN IN load_in 100
CLIN load_in 0 1p
RLQP QP load_qp 100
CLQP load_qp 0 1p
RLQN QN load_qn 100
CLQN load_qn 0 1p
