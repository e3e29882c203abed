* Cherm LO generator
.subckt cherm_lo VDD VSS CLK RST LO_IE_P LO_IE_N LO_IC_P LO_IC_N LO_IL_P LO_IL_N
+ LO_QE_P LO_QE_N LO_QC_P LO_QC_N LO_QL_P LO_QL_N

* square the clock, with separate drivers for the counter and the retiming stages
* The counter has its own input inverter. On a shared clock-bar node its load changed with the
* counter state and moved the retiming edges by up to 1.2 ps from one clock to the next.
XCKI CLK ckb VDD VSS cherm_lo_inv wn=12u wp=30u ngn=6 ngp=15 $ both input inverters load CLK with about 90 fF, 4.5 ps on the 50 ohm source
XCKR ckb ck VDD VSS cherm_lo_inv wn=28u wp=70u ngn=14 ngp=35 $ eight retiming stages, about 250 fF
XCKB CLK ckbc VDD VSS cherm_lo_inv wn=6u wp=16u ngn=3 ngp=8 $ same fan-out as XCKI, so ckbc keeps the timing of ckb
XCKC ckbc ckc VDD VSS cherm_lo_inv wn=12u wp=30u ngn=6 ngp=15 $ four counter stages, about 100 fF
XRSI RST rstn VDD VSS cherm_lo_inv wn=0.5u wp=1u ngn=1 ngp=1

* Johnson counter, outputs alternate in polarity (q0 = Q0, q1n = NOT Q1, q2 = Q2, q3n = NOT Q3).
* Stage 0 samples the self-correcting D0 = NOR(Q3, Q2 AND NOT Q1) in its own input latch.
* Every input latch is closed by CKBC while Y evaluates. An open pull-down let a fast Q3
* collapse Y0 before it had settled, and the counter lost a state at ss_hot.
XM0P1 p0a q3 VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 $ three-high stack, critical rise
XM0P2 p0b q2 p0a VDD sg13_lv_pmos w=5u l=0.13u ng=2
XM0P3 p0b q1n p0a VDD sg13_lv_pmos w=5u l=0.13u ng=2
XM0P4 x0 ckc p0b VDD sg13_lv_pmos w=5u l=0.13u ng=2
XM0N0 x0 ckbc e0 VSS sg13_lv_nmos w=5u l=0.13u ng=2 $ holds X through the evaluation
XM0N1 e0 q3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM0N2 e0 q2 n0a VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM0N3 n0a q1n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM0P5 y0 ckc VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 $ precharges Y within the low phase at ss_hot
XM0N4 y0 x0 n0b VSS sg13_lv_nmos w=6u l=0.13u ng=3 $ Y falls well ahead of the output pull-down to limit the output glitch
XM0N5 n0b ckc VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM0P6 p0c RST VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 $ cuts the pull-up during reset
XM0P7 q0 y0 p0c VDD sg13_lv_pmos w=8u l=0.13u ng=4
XM0N6 q0 ckc n0c VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM0N7 n0c y0 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM0N8 q0 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* stage 1, reset high
XM1P1 p1a q0 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ single input, so the latch needs only a two-high stack
XM1P2 x1 ckc p1a VDD sg13_lv_pmos w=4u l=0.13u ng=2
XM1N0 x1 ckbc e1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ holds X through the evaluation, as in stage 0
XM1N1 e1 q0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM1P3 y1 ckc VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 $ precharges Y within the low phase at ss_hot
XM1N2 y1 x1 n1b VSS sg13_lv_nmos w=6u l=0.13u ng=3 $ Y falls well ahead of the output pull-down, as in stage 0
XM1N3 n1b ckc VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM1P4 q1n y1 VDD VDD sg13_lv_pmos w=10u l=0.13u ng=5 $ wider than the other stages, q1n feeds the retiming input with the least setup margin at ss_hot
XM1P5 q1n rstn VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small, the pull-down is cut while RST is high
XM1N4 q1n ckc n1c VSS sg13_lv_nmos w=6u l=0.13u ng=3 $ three-high stack with the reset cut
XM1N5 n1c y1 n1d VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM1N6 n1d rstn VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 $ cuts the pull-down during reset, sized with the stack

* stage 2, reset low
XM2P1 p2a q1n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ single input, so the latch needs only a two-high stack
XM2P2 x2 ckc p2a VDD sg13_lv_pmos w=4u l=0.13u ng=2
XM2N0 x2 ckbc e2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ holds X through the evaluation, as in stage 0
XM2N1 e2 q1n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM2P3 y2 ckc VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 $ precharges Y within the low phase at ss_hot
XM2N2 y2 x2 n2b VSS sg13_lv_nmos w=6u l=0.13u ng=3 $ Y falls well ahead of the output pull-down, as in stage 0
XM2N3 n2b ckc VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM2P4 p2c RST VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 $ cuts the pull-up during reset, sized with the stack
XM2P5 q2 y2 p2c VDD sg13_lv_pmos w=8u l=0.13u ng=4
XM2N4 q2 ckc n2c VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM2N5 n2c y2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM2N6 q2 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, the pull-up is cut while RST is high

* stage 3, reset high
XM3P1 p3a q2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ single input, so the latch needs only a two-high stack
XM3P2 x3 ckc p3a VDD sg13_lv_pmos w=4u l=0.13u ng=2
XM3N0 x3 ckbc e3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ holds X through the evaluation, as in stage 0
XM3N1 e3 q2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM3P3 y3 ckc VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 $ precharges Y within the low phase at ss_hot
XM3N2 y3 x3 n3b VSS sg13_lv_nmos w=6u l=0.13u ng=3 $ Y falls well ahead of the output pull-down, as in stage 0
XM3N3 n3b ckc VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM3P4 q3n y3 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XM3P5 q3n rstn VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small, the pull-down is cut while RST is high
XM3N4 q3n ckc n3c VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM3N5 n3c y3 n3d VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM3N6 n3d rstn VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 $ cuts the pull-down during reset, sized with the stack

* complete both polarities for the retiming stage
XIV0 q0 q0n VDD VSS cherm_lo_inv wn=2u wp=5u ngn=1 ngp=2
XIV1 q1n q1 VDD VSS cherm_lo_inv wn=2u wp=5u ngn=1 ngp=2
XIV2 q2 q2n VDD VSS cherm_lo_inv wn=2u wp=5u ngn=1 ngp=2
XIV3 q3n q3 VDD VSS cherm_lo_inv wn=3u wp=8u ngn=2 ngp=4 $ drives the stage 0 gate

* retime every phase on the same edge, each flip-flop inverts
* The counter outputs move while the retiming outputs switch, so the retiming input latch
* is closed by CLKB during the evaluation, or the data would shift the edges by phase.
XR000 q0n ck ckb p000 VDD VSS cherm_lo_dff
XR045 q1n ck ckb p045 VDD VSS cherm_lo_dff
XR090 q2n ck ckb p090 VDD VSS cherm_lo_dff
XR135 q3n ck ckb p135 VDD VSS cherm_lo_dff
XR180 q0 ck ckb p180 VDD VSS cherm_lo_dff
XR225 q1 ck ckb p225 VDD VSS cherm_lo_dff
XR270 q2 ck ckb p270 VDD VSS cherm_lo_dff
XR315 q3 ck ckb p315 VDD VSS cherm_lo_dff

* center buffers, final stage sized for 2 x 20.4 um of switch gate plus wire
XBICP1 p000 bicp VDD VSS cherm_lo_inv wn=8u wp=16u ngn=4 ngp=8
XBICP2 bicp LO_IC_P VDD VSS cherm_lo_inv wn=24u wp=48u ngn=12 ngp=24
XBICN1 p180 bicn VDD VSS cherm_lo_inv wn=8u wp=16u ngn=4 ngp=8
XBICN2 bicn LO_IC_N VDD VSS cherm_lo_inv wn=24u wp=48u ngn=12 ngp=24
XBQCP1 p090 bqcp VDD VSS cherm_lo_inv wn=8u wp=16u ngn=4 ngp=8
XBQCP2 bqcp LO_QC_P VDD VSS cherm_lo_inv wn=24u wp=48u ngn=12 ngp=24
XBQCN1 p270 bqcn VDD VSS cherm_lo_inv wn=8u wp=16u ngn=4 ngp=8
XBQCN2 bqcn LO_QC_N VDD VSS cherm_lo_inv wn=24u wp=48u ngn=12 ngp=24

* Outer buffers are a 12/17 copy of the center chain, as their switches are, so the two track over
* the corners. Buffers tuned to match at tt only left the outer lines 1 to 1.5 ps late at ss_hot.
XBIEP1 p315 biep VDD VSS cherm_lo_inv wn=5.65u wp=11.3u ngn=3 ngp=6
XBIEP2 biep LO_IE_P VDD VSS cherm_lo_inv wn=16.2u wp=33u ngn=8 ngp=16 $ under the exact 16.9u/33.9u, which ran 0.4 to 1.3 ps slow over the corners
XBIEN1 p135 bien VDD VSS cherm_lo_inv wn=5.65u wp=11.3u ngn=3 ngp=6
XBIEN2 bien LO_IE_N VDD VSS cherm_lo_inv wn=16.2u wp=33u ngn=8 ngp=16
XBILP1 p045 bilp VDD VSS cherm_lo_inv wn=5.65u wp=11.3u ngn=3 ngp=6
XBILP2 bilp LO_IL_P VDD VSS cherm_lo_inv wn=16.2u wp=33u ngn=8 ngp=16
XBILN1 p225 biln VDD VSS cherm_lo_inv wn=5.65u wp=11.3u ngn=3 ngp=6
XBILN2 biln LO_IL_N VDD VSS cherm_lo_inv wn=16.2u wp=33u ngn=8 ngp=16
XBQEP1 p045 bqep VDD VSS cherm_lo_inv wn=5.65u wp=11.3u ngn=3 ngp=6
XBQEP2 bqep LO_QE_P VDD VSS cherm_lo_inv wn=16.2u wp=33u ngn=8 ngp=16
XBQEN1 p225 bqen VDD VSS cherm_lo_inv wn=5.65u wp=11.3u ngn=3 ngp=6
XBQEN2 bqen LO_QE_N VDD VSS cherm_lo_inv wn=16.2u wp=33u ngn=8 ngp=16
XBQLP1 p135 bqlp VDD VSS cherm_lo_inv wn=5.65u wp=11.3u ngn=3 ngp=6
XBQLP2 bqlp LO_QL_P VDD VSS cherm_lo_inv wn=16.2u wp=33u ngn=8 ngp=16
XBQLN1 p315 bqln VDD VSS cherm_lo_inv wn=5.65u wp=11.3u ngn=3 ngp=6
XBQLN2 bqln LO_QL_N VDD VSS cherm_lo_inv wn=16.2u wp=33u ngn=8 ngp=16

* Dummy buffers give the even phases the load of two outer buffers (2 x 5.65u against 8u + 3.3u).
* Each dummy drives the gate of a dummy final stage. Left open, its output swung fast, its Miller
* charge slowed the tail of the even phases, and the center first stage ran 3 ps slow at tt.
XD000 p000 d000 VDD VSS cherm_lo_inv wn=3.3u wp=6.6u ngn=2 ngp=3
XDF000 d000 e000 VDD VSS cherm_lo_inv wn=9.9u wp=19.8u ngn=5 ngp=10
XD090 p090 d090 VDD VSS cherm_lo_inv wn=3.3u wp=6.6u ngn=2 ngp=3
XDF090 d090 e090 VDD VSS cherm_lo_inv wn=9.9u wp=19.8u ngn=5 ngp=10
XD180 p180 d180 VDD VSS cherm_lo_inv wn=3.3u wp=6.6u ngn=2 ngp=3
XDF180 d180 e180 VDD VSS cherm_lo_inv wn=9.9u wp=19.8u ngn=5 ngp=10
XD270 p270 d270 VDD VSS cherm_lo_inv wn=3.3u wp=6.6u ngn=2 ngp=3
XDF270 d270 e270 VDD VSS cherm_lo_inv wn=9.9u wp=19.8u ngn=5 ngp=10

* pad the center lines to 17/12 of the outer wire load
* The 20 fF wire estimate and the core's own LO wiring (6.0 fF outer, 6.9 fF center) do not scale
* with the switches, so each center line gets 10 fF of MIM to keep the 17/12 ratio.
XCICP LO_IC_P VSS cap_cmim w=2.55u l=2.55u
XCICN LO_IC_N VSS cap_cmim w=2.55u l=2.55u
XCQCP LO_QC_P VSS cap_cmim w=2.55u l=2.55u
XCQCN LO_QC_N VSS cap_cmim w=2.55u l=2.55u
.ends cherm_lo
