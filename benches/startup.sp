Cherm bias start-up
VSUP vdd 0 dc {vdd} pwl(0 0 100n {vdd})
XBIAS vdd 0 vbp vcm ibti ibtq cherm_bias

* loads as in use, TIA bias diodes and the VCM gates of both TIAs
XPI ibti ibti vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
XPQ ibtq ibtq vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
XPG 0 vcm 0 vdd sg13_lv_pmos w=20u l=0.5u ng=4

* one transconductor finger under its header, drain held at 0.5 V
VFD fdrain 0 0.5
XFH fhead 0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XFF fdrain vbp fhead vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

.control
set num_threads=1
option reltol=1e-4 method=gear
* solve the conducting point at full supply
echo "solving the operating point"
op
let iref_op = @n.xbias.xmn1.nsg13_lv_nmos[ids]
let iref_op_ua = iref_op*1e6
let vcm_op = v(vcm)
let vbp_op = v(vbp)
let i_finger_ua = i(vfd)*1e6
let i_loads = @n.xpi.nsg13_lv_pmos[ids] + @n.xpq.nsg13_lv_pmos[ids] + @n.xfh.nsg13_lv_pmos[ids]
let bias_power_mw = (-i(vsup) - abs(i_loads))*v(vdd)*1e3
echo "iref_op_ua = $&iref_op_ua"
echo "vcm_v = $&vcm_op"
echo "vbp_v = $&vbp_op"
echo "i_finger_ua = $&i_finger_ua"
echo "bias_power_mw = $&bias_power_mw"
set iref_target = $&iref_op

* ramp the supply
echo "ramping the supply"
save @n.xbias.xmn1.nsg13_lv_nmos[ids] @n.xbias.xmsi.nsg13_lv_nmos[ids]
tran 1n 4u
let iref = @n.xbias.xmn1.nsg13_lv_nmos[ids]
let isu = @n.xbias.xmsi.nsg13_lv_nmos[ids]
let npts = length(time)
let iref_end_ua = iref[npts-1]*1e6
let i_startup_end_ua = isu[npts-1]*1e6
echo "iref_end_ua = $&iref_end_ua"
echo "i_startup_end_ua = $&i_startup_end_ua"

* time the last sample outside the settled window
let target = $iref_target
let outside = (abs(iref - target) gt 0.01*target) | (isu gt 0.01*target)
let t_last = vecmax(time*outside)
let t_start_us = t_last*1e6
if target lt 10e-6
  echo "no start: the solved point carries under half the 20 uA design current"
  let t_start_us = 1000
end
if t_last ge time[npts-1]*0.999
  echo "no start: the ramped current never settles within 1% of the solved point"
  let t_start_us = 1000
end
echo "t_start_us = $&t_start_us"
rusage all
.endc
.end
