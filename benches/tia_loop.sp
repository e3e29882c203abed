Cherm TIA loop gain

.include cells/cherm_quadrature.sp

* supplies
VTIA vdd_tia 0 {vdd}
VBIAS vdd 0 {vdd}

* bias
XBIAS vdd 0 vbp vcm ib ibq cherm_bias
XPQ ibq ibq vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2

* amplifier and feedback network, opened at the amplifier outputs
XOTA vdd_tia 0 inp inn amp_p amp_n cms vcm ib cherm_tia_ota
XNET inp inn outp outn cms 0 cherm_tia_net
Cwire_inp inp 0 50f
Cwire_inn inn 0 50f

* series voltage and shunt current injection
VINJP outp amp_p dc 0 ac 0
VINJN outn amp_n dc 0 ac 0
IINJP 0 amp_p dc 0 ac 0
IINJN 0 amp_n dc 0 ac 0

* transconductors and quads of one quadrature at mid-code, LO frozen on its LO+ half
XQUAD vdd 0 rfp rfn vbp cmo vdd 0 vdd 0 vdd 0
+ vdd 0 0 0 0 vdd 0 0 0 0 inp inn cherm_quadrature
RRFP rfp 0 50
RRFN rfn 0 50

* quad-input reference, the TIA's output common mode as in the top level
XRCP outp cmo 0 rppd w=0.5u l=77u b=0
XRCN outn cmo 0 rppd w=0.5u l=77u b=0

* output loads
RLP outp lp 100
CLP lp 0 1p
RLN outn ln 100
CLN ln 0 1p

.control
set num_threads=1
option reltol=1e-4
echo "solving the operating point"
op
let out_cm_v = (v(outp)+v(outn))/2
echo "out_cm_v = $&out_cm_v"

* differential loop, voltage then current injection
echo "breaking the differential loop"
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 180
ac dec 40 10k 10g
let tv = -(v(amp_p)-v(amp_n))/(v(outp)-v(outn))
let aota = -(v(amp_p)-v(amp_n))/(v(inp)-v(inn))
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
alter @iinjn[acphase] = 180
ac dec 40 10k 10g
let inet = -(i(vinjp)-i(vinjn))
let ti = (2-inet)/inet
* combine both injections (Middlebrook)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tdb = db(t)
let tph = cph(t)*180/pi
let amag = mag(ac1.aota)
meas ac ugf_dm_hz when tmag=1 fall=1
meas ac phase_dm_deg find tph when tmag=1 fall=1
meas ac lg_bin5_db find tdb at=27.34375e6
meas ac a_bin5 find amag at=27.34375e6
let dm_pm_deg = 180 + phase_dm_deg
let dm_ugf_mhz = ugf_dm_hz/1e6
let dm_lg_27m_db = lg_bin5_db
let ota_gbw_mhz = a_bin5*27.34375
let dm_lg_dc_db = tdb[0]

* keep the loop curve for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata tia_loop_dm.txt tdb tph

* common-mode loop, voltage then current injection
echo "breaking the common-mode loop"
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @iinjn[acphase] = 0
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 0
ac dec 40 10k 10g
let tv = -(v(amp_p)+v(amp_n))/(v(outp)+v(outn))
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 40 10k 10g
let inet = -(i(vinjp)+i(vinjn))
let ti = (2-inet)/inet
* combine both injections (Middlebrook)
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tmag = mag(t)
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac ugf_cm_hz when tmag=1 fall=1
meas ac phase_cm_deg find tph when tmag=1 fall=1
let cm_pm_deg = 180 + phase_cm_deg
let cm_ugf_mhz = ugf_cm_hz/1e6
let cm_lg_dc_db = tdb[0]
wrdata tia_loop_cm.txt tdb tph

echo "dm_lg_dc_db = $&ac2.dm_lg_dc_db"
echo "dm_lg_27m_db = $&ac2.dm_lg_27m_db"
echo "dm_ugf_mhz = $&ac2.dm_ugf_mhz"
echo "dm_pm_deg = $&ac2.dm_pm_deg"
echo "ota_gbw_mhz = $&ac2.ota_gbw_mhz"
echo "cm_lg_dc_db = $&cm_lg_dc_db"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
rusage all

* report the simulator's own CPU time, which its usage report does not give
set simulator = $$
echo "simulator process status:"
shell cat /proc/$simulator/stat
.endc
.end
