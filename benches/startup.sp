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
* A finger's current is the quadrature's supply over 412 PMOS, two for each of the 206 fingers
* that are on at mid-code (85 center, 51 + 16 early, 38 + 16 late).
echo "solving the operating point"
op
let iref_op = @n.xbias.xmn1.nsg13_lv_nmos[ids]
let iref_op_ua = iref_op*1e6
let ifi_op = abs(i(vsensei))/412
let ifq_op = abs(i(vsenseq))/412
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
let vdd_op = v(vdd)
set vdd_level = $&vdd_op

* ramp the supply
echo "ramping the supply"
save @n.xbias.xmn1.nsg13_lv_nmos[ids] @n.xbias.xmsi.nsg13_lv_nmos[ids]
+ i(vsensei) i(vsenseq)
+ v(vbp) v(xqi.gpp_c)
+ v(vdd) v(vcm) v(ip) v(in) v(qp) v(qn)
tran 1n 5u
let iref = @n.xbias.xmn1.nsg13_lv_nmos[ids]
let isu = @n.xbias.xmsi.nsg13_lv_nmos[ids]
let ifi = abs(i(vsensei))/412
let ifq = abs(i(vsenseq))/412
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

* output common mode of each TIA against VCM at the end of the fast ramp run
let cm_i_mv = ((v(ip)[npts-1] + v(in)[npts-1])/2 - v(vcm)[npts-1])*1e3
let cm_q_mv = ((v(qp)[npts-1] + v(qn)[npts-1])/2 - v(vcm)[npts-1])*1e3
echo "tia_cm_i_mv = $&cm_i_mv"
echo "tia_cm_q_mv = $&cm_q_mv"
set cm_i_fast = $&cm_i_mv
set cm_q_fast = $&cm_q_mv

* ramp the supply again, over 10 us, and hold it for 4 us
* The LO is frozen, so nothing moves faster than the ramp once it is up, and a 50 ns
* step limit is enough. A 20 ns limit costs three times as much and reads the same.
echo "ramping the supply slowly"
alter @vsup[pwl] = [ 0 0 10u $vdd_level ]
tran 10n 14u 0 50n
let npts = length(time)

* show that the slow ramp starts from a dead circuit, not from the first run's end
let vdd_start = v(vdd)[0]
let out_start = abs(v(ip)[0]) + abs(v(in)[0]) + abs(v(qp)[0]) + abs(v(qn)[0])
echo "vdd_start_v = $&vdd_start"
echo "tia_out_start_v = $&out_start"

* finger currents against the solved point
let ifi_target = $ifi_target
let ifq_target = $ifq_target
let ifi_slow = abs(i(vsensei)[npts-1])/412
let ifq_slow = abs(i(vsenseq)[npts-1])/412
let ifi_slow_ua = ifi_slow*1e6
let ifq_slow_ua = ifq_slow*1e6
let err_i = abs(ifi_slow - ifi_target)/ifi_target
let err_q = abs(ifq_slow - ifq_target)/ifq_target
let finger_error_slow_pct = err_i*100
if err_q gt err_i
  let finger_error_slow_pct = err_q*100
end
let finger_slow_ok = finger_error_slow_pct lt 1
echo "i_finger_i_slow_ua = $&ifi_slow_ua"
echo "i_finger_q_slow_ua = $&ifq_slow_ua"
echo "finger_error_slow_pct = $&finger_error_slow_pct"
echo "finger_slow_ok = $&finger_slow_ok"

* output common mode after the slow ramp
let cm_i_mv = ((v(ip)[npts-1] + v(in)[npts-1])/2 - v(vcm)[npts-1])*1e3
let cm_q_mv = ((v(qp)[npts-1] + v(qn)[npts-1])/2 - v(vcm)[npts-1])*1e3
echo "tia_cm_i_slow_mv = $&cm_i_mv"
echo "tia_cm_q_slow_mv = $&cm_q_mv"

* worst common-mode error of both TIAs over both ramps, as a magnitude
let cm_all = vector(4)
let cm_all[0] = $cm_i_fast
let cm_all[1] = $cm_q_fast
let cm_all[2] = cm_i_mv
let cm_all[3] = cm_q_mv
let tia_cm_error_mv = vecmax(abs(cm_all))
echo "tia_cm_error_mv = $&tia_cm_error_mv"
rusage all

* report the simulator's own CPU time, which its usage report does not give
set simulator = $$
echo "simulator process status:"
shell cat /proc/$simulator/stat
.endc
.end
