Cherm bias start-up
.include cells/cherm_quadrature.sp

* supply
VSUP vdd 0 dc {vdd} pwl(0 0 100n {vdd})

* bias
XBIAS vdd 0 vbp vcm ibti ibtq cherm_bias

* both quadratures at mid-code, LO frozen on the LO+ half, RF pins on the 100 ohm source
* Each quadrature's supply is sensed, because its transconductors draw all of it. The core's
* devices are renumbered in its extraction, so no single finger can be probed by name.
VSENSEI vdd vdd_i dc 0
VSENSEQ vdd vdd_q dc 0
XQI vdd_i 0 rfp rfn vbp cmo_i vdd 0 vdd 0 vdd 0
+ vdd 0 0 0 0 vdd 0 0 0 0 sum_i_p sum_i_n cherm_quadrature
XQQ vdd_q 0 rfp rfn vbp cmo_q vdd 0 vdd 0 vdd 0
+ vdd 0 0 0 0 vdd 0 0 0 0 sum_q_p sum_q_n cherm_quadrature
RRFP rfp 0 50
RRFN rfn 0 50

* TIAs with their output loads
XTIAI vdd 0 sum_i_p sum_i_n ip in vcm ibti cherm_tia
XTIAQ vdd 0 sum_q_p sum_q_n qp qn vcm ibtq cherm_tia
RLIP ip lip 100
CLIP lip 0 1p
RLIN in lin 100
CLIN lin 0 1p
RLQP qp lqp 100
CLQP lqp 0 1p
RLQN qn lqn 100
CLQN lqn 0 1p

* quad-input references, each TIA's output common mode as in the top level
XRCIP ip cmo_i 0 rppd w=0.5u l=77u b=0
XRCIN in cmo_i 0 rppd w=0.5u l=77u b=0
XRCQP qp cmo_q 0 rppd w=0.5u l=77u b=0
XRCQN qn cmo_q 0 rppd w=0.5u l=77u b=0


.control
set num_threads=1
option reltol=1e-4 method=gear

* solve the conducting point at full supply
* A finger's current is the quadrature's supply over 410 PMOS, two for each of the 205 fingers
* that are on at mid-code.
echo "solving the operating point"
op
let iref_op = @n.xbias.xmn1.nsg13_lv_nmos[ids]
let iref_op_ua = iref_op*1e6
let ifi_op = abs(i(vsensei))/410
let ifq_op = abs(i(vsenseq))/410
let ifi_op_ua = ifi_op*1e6
let ifq_op_ua = ifq_op*1e6
let vcm_op = v(vcm)
let vbp_op = v(vbp)
let vgate_op = v(xqi.gpp_c)
let supply_ma = -i(vsup)*1e3
echo "iref_op_ua = $&iref_op_ua"
echo "i_finger_i_ua = $&ifi_op_ua"
echo "i_finger_q_ua = $&ifq_op_ua"
echo "vcm_v = $&vcm_op"
echo "vbp_v = $&vbp_op"
echo "vgate_v = $&vgate_op"
echo "supply_ma = $&supply_ma"
set iref_target = $&iref_op
set ifi_target = $&ifi_op
set ifq_target = $&ifq_op
set vbp_target = $&vbp_op
set vgate_target = $&vgate_op

* ramp the supply
echo "ramping the supply"
save @n.xbias.xmn1.nsg13_lv_nmos[ids] @n.xbias.xmsi.nsg13_lv_nmos[ids]
+ i(vsensei) i(vsenseq)
+ v(vbp) v(xqi.gpp_c)
tran 1n 5u
let iref = @n.xbias.xmn1.nsg13_lv_nmos[ids]
let isu = @n.xbias.xmsi.nsg13_lv_nmos[ids]
let ifi = abs(i(vsensei))/410
let ifq = abs(i(vsenseq))/410
let npts = length(time)
let iref_end_ua = iref[npts-1]*1e6
let i_finger_end_ua = ifi[npts-1]*1e6
let i_startup_end_ua = isu[npts-1]*1e6
echo "iref_end_ua = $&iref_end_ua"
echo "i_finger_end_ua = $&i_finger_end_ua"
echo "i_startup_end_ua = $&i_startup_end_ua"

* time the last sample outside the settled window
let iref_target = $iref_target
let ifi_target = $ifi_target
let ifq_target = $ifq_target
let branch_on = isu gt 0.01*iref_target
let outside_ref = (abs(iref - iref_target) gt 0.01*iref_target) | branch_on
let outside_i = (abs(ifi - ifi_target) gt 0.01*ifi_target) | branch_on
let outside_q = (abs(ifq - ifq_target) gt 0.01*ifq_target) | branch_on
let t_ref_us = vecmax(time*outside_ref)*1e6
let t_finger_i_us = vecmax(time*outside_i)*1e6
let t_finger_q_us = vecmax(time*outside_q)*1e6
echo "t_ref_us = $&t_ref_us"
echo "t_finger_i_us = $&t_finger_i_us"
echo "t_finger_q_us = $&t_finger_q_us"

* settling of VBP and one gate node, for the record
let vbp_target = $vbp_target
let vgate_target = $vgate_target
let outside_vbp = abs(v(vbp) - vbp_target) gt 0.01*vbp_target
let outside_gate = abs(v(xqi.gpp_c) - vgate_target) gt 0.01*vgate_target
let t_vbp_us = vecmax(time*outside_vbp)*1e6
let t_gate_us = vecmax(time*outside_gate)*1e6
echo "t_vbp_us = $&t_vbp_us"
echo "t_gate_us = $&t_gate_us"

* the later finger sets the figure
let t_last = vecmax(time*(outside_i | outside_q))
let t_start_us = t_last*1e6
if iref_target lt 10e-6
  echo "no start: the solved point carries under half the 20 uA design current"
  let t_start_us = 1000
end
if t_last ge time[npts-1]*0.999
  echo "no start: a finger current never settles within 1% of the solved point"
  let t_start_us = 1000
end
echo "t_start_us = $&t_start_us"
rusage all
.endc
.end
