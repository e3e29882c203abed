Cherm transconductor paths into their quads

.include cells/cherm_quadrature.sp

* supplies, the core alone on its own source
VCORE vcore 0 {vdd}
VBIAS vdd 0 {vdd}

* bias, TIA sinks returned to the supply
XBIAS vdd 0 vbp vcm vdd vdd cherm_bias

* RF source, 50 ohm per side
VRFP srcp 0 dc 0 ac 0.5
VRFN srcn 0 dc 0 ac 0.5 180
RSP srcp rfp 50
RSN srcn rfn 50

* input current probes
VIRP rfp inp 0
VIRN rfn inn 0

* static LO levels, one quad on at a time
VLPE lope 0 0
VLNE lone 0 0
VLPC lopc 0 {vdd}
VLNC lonc 0 0
VLPL lopl 0 0
VLNL lonl 0 0

* trim words, both outer paths at mid-code
VTE4 te4 0 {vdd}
VTE3 te3 0 0
VTE2 te2 0 0
VTE1 te1 0 0
VTE0 te0 0 0
VTL4 tl4 0 {vdd}
VTL3 tl3 0 0
VTL2 tl2 0 0
VTL1 tl1 0 0
VTL0 tl0 0 0

XQ vcore 0 inp inn vbp vcm lope lone lopc lonc lopl lonl
+ te4 te3 te2 te1 te0 tl4 tl3 tl2 tl1 tl0 sump sumn cherm_quadrature

* TIA input modelled as 20 ohm into its common mode, a quarter of VDD as VCM
RTP sump tp 20
RTN sumn tn 20
VTP tp 0 dc {vdd/4} ac 0
VTN tn 0 dc {vdd/4} ac 0

.control
set num_threads=1
option reltol=1e-4
let omega = 2*pi*350e6

* read power and finger current at mid-code
echo "solving the operating point"
op
let vs = v(vdd)
set vsupply = $&vs
* Power and input capacitance are doubled, because the mixer has two quadratures on the same RF pins.
let gm_power_mw = -2*i(vcore)*v(vcore)*1e3
let icenter = abs(@n.xq.xcore.xmpp_c.nsg13_lv_pmos[ids]) + abs(@n.xq.xcore.xmpn_c.nsg13_lv_pmos[ids])
let iearly = abs(@n.xq.xcore.xmpp_e.nsg13_lv_pmos[ids]) + abs(@n.xq.xcore.xmpn_e.nsg13_lv_pmos[ids])
let ifinger_ua = icenter/170*1e6
* the early path has 51 fixed fingers, two PMOS each
let ifinger_outer_ua = iearly/102*1e6
let vraw = v(xq.rawp_c)
let vsd = v(xq.xcore.head_c) - v(xq.rawp_c)
echo "gm_power_mw = $&gm_power_mw"
echo "ifinger_ua = $&ifinger_ua"
echo "outer fixed finger $&ifinger_outer_ua uA, center raw output $&vraw V, PMOS drain-source $&vsd V"

* check that quads with both LO lines low pass no differential current
alter vlpc dc = 0
ac lin 1 350meg 350meg
let leak = mag((i(vtp) - i(vtn))/(v(rfp) - v(rfn)))
echo "output current with every quad off $&leak S"

* read the input capacitance with every quad on its LO+ half
alter vlpe dc = $vsupply
alter vlpc dc = $vsupply
alter vlpl dc = $vsupply
ac lin 1 350meg 350meg
let cin_ff = 2*imag((i(virp) - i(virn))/(v(rfp) - v(rfn)))/omega*1e15
echo "cin_ff = $&cin_ff"

* Each code is read twice per path, first with the RF drive for the load current and then with the
* drive on the load side for the path's own output impedance. Only the path under test has a quad on.
set gms = ( )
set routs = ( )
set ratios = ( )
foreach code 16 17 0 31
  let c = $code
  let bit4 = floor(c/16)
  let bit3 = floor((c - 16*bit4)/8)
  let bit2 = floor((c - 16*bit4 - 8*bit3)/4)
  let bit1 = floor((c - 16*bit4 - 8*bit3 - 4*bit2)/2)
  let bit0 = c - 16*bit4 - 8*bit3 - 4*bit2 - 2*bit1
  let level = bit4*$vsupply
  alter vte4 dc = $&level
  alter vtl4 dc = $&level
  let level = bit3*$vsupply
  alter vte3 dc = $&level
  alter vtl3 dc = $&level
  let level = bit2*$vsupply
  alter vte2 dc = $&level
  alter vtl2 dc = $&level
  let level = bit1*$vsupply
  alter vte1 dc = $&level
  alter vtl1 dc = $&level
  let level = bit0*$vsupply
  alter vte0 dc = $&level
  alter vtl0 dc = $&level

  set paths = ( e l )
  if $code eq 16
    set paths = ( c e l )
  end
  foreach path $paths
    alter vlpe dc = 0
    alter vlpc dc = 0
    alter vlpl dc = 0
    alter vlp$path dc = $vsupply

    alter @vrfp[acmag] = 0.5
    alter @vrfn[acmag] = 0.5
    alter @vtp[acmag] = 0
    alter @vtn[acmag] = 0
    ac lin 1 350meg 350meg
    let vin = v(rfp) - v(rfn)
    let vraw = v(xq.rawp_$path) - v(xq.rawn_$path)
    let iload = i(vtp) - i(vtn)
    let a = real(vin)
    set vin_re = $&a
    let a = imag(vin)
    set vin_im = $&a
    let a = real(vraw)
    set vraw_re = $&a
    let a = imag(vraw)
    set vraw_im = $&a
    let a = real(iload)
    set iload_re = $&a
    let a = imag(iload)
    set iload_im = $&a

    alter @vrfp[acmag] = 0
    alter @vrfn[acmag] = 0
    alter @vtp[acmag] = 0.5
    alter @vtn[acmag] = -0.5
    ac lin 1 350meg 350meg
    let zout = -(v(xq.rawp_$path) - v(xq.rawn_$path))/(i(vtp) - i(vtn))
    let vin = $vin_re + j($vin_im)
    let vraw = $vraw_re + j($vraw_im)
    let iload = $iload_re + j($iload_im)
    let gm = mag((iload + vraw/zout)/vin)
    let rout = mag(zout)
    let ratio = rout/mag(vraw/iload)
    set gms = ( $gms $&gm )
    set routs = ( $routs $&rout )
    set ratios = ( $ratios $&ratio )
    echo "code $code path $path: gm $&gm S, rout $&rout ohm, ratio $&ratio"
  end
end

* Entries run center, early, late at code 16, then early and late at codes 17, 0 and 31.
let gm_unit_ms = $gms[1]/17*1e3
let gm_outer = ($gms[2] + $gms[3])/2
let gm_outer_unit_ms = gm_outer/12*1e3
let outer_to_center = gm_outer/$gms[1]
let trim_step_pct = (($gms[4] + $gms[5])/2/gm_outer - 1)*100
let gm_code0_ratio = ($gms[6] + $gms[7])/2/gm_outer
let gm_code31_ratio = ($gms[8] + $gms[9])/2/gm_outer
let rout_ratio = $ratios[1]
if $ratios[2] lt rout_ratio
  let rout_ratio = $ratios[2]
end
if $ratios[3] lt rout_ratio
  let rout_ratio = $ratios[3]
end
let rout_center_ohm = $routs[1]
let step_early = ($gms[4]/$gms[2] - 1)*100
let step_late = ($gms[5]/$gms[3] - 1)*100
echo "mid-code early $gms[2] S, late $gms[3] S, trim step early $&step_early %, late $&step_late %"
echo "gm_unit_ms = $&gm_unit_ms"
echo "gm_outer_unit_ms = $&gm_outer_unit_ms"
echo "outer_to_center = $&outer_to_center"
echo "trim_step_pct = $&trim_step_pct"
echo "gm_code0_ratio = $&gm_code0_ratio"
echo "gm_code31_ratio = $&gm_code31_ratio"
echo "rout_ratio = $&rout_ratio"
echo "rout_center_ohm = $&rout_center_ohm"
rusage time
.endc
.end
