Cherm transconductor paths into their quads
.option reltol=1e-4

* supplies, one per path so each path's power is read alone
vddc vddc 0 {vdd}
vddo vddo 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0

* VBP from a replica stack fed with 40 uA
ibias vbp vss dc 40u
xhr hr vss vddb vddb sg13_lv_pmos w=4.8u l=0.13u ng=8
xpr vbp vbp hr vddb sg13_lv_pmos w=2.4u l=0.13u ng=8
xcvbp vbp vss cap_cmim w=60u l=60u

* RF source, 50 ohm per side
vrfp srcp vss dc 0 ac 0.5
vrfn srcn vss dc 0 ac 0.5 180
rsp srcp rfp 50
rsn srcn rfn 50

* input current probes
vicp rfp rfcp 0
vicn rfn rfcn 0
viop rfp rfop 0
vion rfn rfon 0

* mid-code trim
vt4 t4 vss {vdd}
vt3 t3 vss 0
vt2 t2 vss 0
vt1 t1 vss 0
vt0 t0 vss 0

* paths under test
xcenter vddc vss rfcp rfcn vbp ocp ocn cherm_gm_center
xouter vddo vss rfop rfon vbp oop oon t4 t3 t2 t1 t0 cherm_gm_outer

* own quad per path, LOP high
xqc ocp ocn qcp qcn vddb vss vss cherm_quad units=17 ng=10
xqo oop oon qop qon vddb vss vss cherm_quad units=12 ng=8

* TIA input modelled as 20 ohm into 0.3 V
rtcp qcp tcp 20
rtcn qcn tcn 20
rtop qop top 20
rton qon ton 20
vtcp tcp vss dc 0.3 ac 0
vtcn tcn vss dc 0.3 ac 0
vtop top vss dc 0.3 ac 0
vton ton vss dc 0.3 ac 0

.control
set num_threads=1
let w = 2*pi*350e6
set omega = $&w

* read DC power and finger current at mid-code
op
let pc = -i(vddc)*v(vddc)
let po = -i(vddo)*v(vddo)
let gm_power_mw = 2*(pc + 2*po)*1e3
let ifinger_ua = -i(vddc)/170*1e6
let ifinger_outer_ua = -i(vddo)/120*1e6
let vraw = v(xcenter.rawp)
let vsd = v(xcenter.xslice.head) - v(xcenter.rawp)
set vsupply = $&v(vddc)
echo "gm_power_mw = $&gm_power_mw"
echo "ifinger_ua = $&ifinger_ua"
echo "outer finger current $&ifinger_outer_ua uA, raw output $&vraw V, PMOS drain-source $&vsd V"

* run each code twice, RF drive for the load current, then load-side drive for the output impedance
set gcen = ( )
set gout = ( )
set ratio = ( )
set rcen = ( )
set ccen = ( )
set cout = ( )
foreach code 16 17 0 31
  echo "code $code"
  let c = $code
  let b4 = floor(c/16)
  let b3 = floor((c - 16*b4)/8)
  let b2 = floor((c - 16*b4 - 8*b3)/4)
  let b1 = floor((c - 16*b4 - 8*b3 - 4*b2)/2)
  let b0 = c - 16*b4 - 8*b3 - 4*b2 - 2*b1
  let level = b4*$vsupply
  alter vt4 dc = $&level
  let level = b3*$vsupply
  alter vt3 dc = $&level
  let level = b2*$vsupply
  alter vt2 dc = $&level
  let level = b1*$vsupply
  alter vt1 dc = $&level
  let level = b0*$vsupply
  alter vt0 dc = $&level

  alter @vrfp[acmag] = 0.5
  alter @vrfn[acmag] = 0.5
  alter @vtcp[acmag] = 0
  alter @vtcn[acmag] = 0
  alter @vtop[acmag] = 0
  alter @vton[acmag] = 0
  ac lin 1 350meg 350meg
  let vin = v(rfp) - v(rfn)
  let vrc = v(xcenter.rawp) - v(xcenter.rawn)
  let vro = v(xouter.rawp) - v(xouter.rawn)
  let ilc = i(vtcp) - i(vtcn)
  let ilo = i(vtop) - i(vton)
  let cc = imag((i(vicp) - i(vicn))/vin)/$omega
  let co = imag((i(viop) - i(vion))/vin)/$omega
  set ccen = ( $ccen $&cc )
  set cout = ( $cout $&co )
  let a = real(vin)
  set vinr = $&a
  let a = imag(vin)
  set vini = $&a
  let a = real(vrc)
  set vrcr = $&a
  let a = imag(vrc)
  set vrci = $&a
  let a = real(vro)
  set vror = $&a
  let a = imag(vro)
  set vroi = $&a
  let a = real(ilc)
  set ilcr = $&a
  let a = imag(ilc)
  set ilci = $&a
  let a = real(ilo)
  set ilor = $&a
  let a = imag(ilo)
  set iloi = $&a

  alter @vrfp[acmag] = 0
  alter @vrfn[acmag] = 0
  alter @vtcp[acmag] = 0.5
  alter @vtcn[acmag] = -0.5
  alter @vtop[acmag] = 0.5
  alter @vton[acmag] = -0.5
  ac lin 1 350meg 350meg
  let zoc = -(v(xcenter.rawp) - v(xcenter.rawn))/(i(vtcp) - i(vtcn))
  let zoo = -(v(xouter.rawp) - v(xouter.rawn))/(i(vtop) - i(vton))
  let vin = $vinr + j($vini)
  let vrc = $vrcr + j($vrci)
  let vro = $vror + j($vroi)
  let ilc = $ilcr + j($ilci)
  let ilo = $ilor + j($iloi)
  let gc = mag((ilc + vrc/zoc)/vin)
  let go = mag((ilo + vro/zoo)/vin)
  let rc = mag(zoc)
  let ro = mag(zoo)
  let ratc = rc/mag(vrc/ilc)
  let rato = ro/mag(vro/ilo)
  let rat = ratc
  if rato < ratc
    let rat = rato
  end
  set gcen = ( $gcen $&gc )
  set gout = ( $gout $&go )
  set rcen = ( $rcen $&rc )
  set ratio = ( $ratio $&rat )
  echo "  center $&gc S, rout $&rc ohm, ratio $&ratc; outer $&go S, rout $&ro ohm, ratio $&rato"
end

* figures
let gm_unit_ms = $gcen[1]/17*1e3
let gm_outer_unit_ms = $gout[1]/12*1e3
let outer_to_center = $gout[1]/$gcen[1]
let trim_step_pct = ($gout[2]/$gout[1] - 1)*100
let gm_code0_ratio = $gout[3]/$gout[1]
let gm_code31_ratio = $gout[4]/$gout[1]
let rout_ratio = $ratio[1]
let rout_center_ohm = $rcen[1]
let cin_ff = 2*($ccen[1] + 2*$cout[1])*1e15
echo "gm_unit_ms = $&gm_unit_ms"
echo "gm_outer_unit_ms = $&gm_outer_unit_ms"
echo "outer_to_center = $&outer_to_center"
echo "trim_step_pct = $&trim_step_pct"
echo "gm_code0_ratio = $&gm_code0_ratio"
echo "gm_code31_ratio = $&gm_code31_ratio"
echo "rout_ratio = $&rout_ratio"
echo "rout_center_ohm = $&rout_center_ohm"
echo "cin_ff = $&cin_ff"
rusage time
.endc
.end
