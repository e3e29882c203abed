Cherm transconductor finger matching

.include cells/cherm_quadrature.sp

* supply and bias, TIA sinks returned to the supply
VDD vdd 0 {vdd}
XBIAS vdd 0 vbp vcm vdd vdd cherm_bias

* RF pins on the 50 ohm source, every trim slice on, LO frozen on the LO+ half
RRFP rfp 0 50
RRFN rfn 0 50
XQ vdd 0 rfp rfn vbp vcm vdd 0 vdd 0 vdd 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd sump sumn cherm_quadrature

* quad outputs held at VCM as by the TIA
RTP sump vcm 20
RTN sumn vcm 20

.control
set num_threads=1
option reltol=1e-4
echo "solving the operating point"
op

* The 1-finger slice is read per side against the mean finger of the fixed slice on that
* side (PMOS, then NMOS), and every slice with both sides together. Slice n has 2^n fingers.
* fixed fingers of each outer path, as in cells/cherm_core.sp
let fixed_e = 51
let fixed_l = 38
foreach path e l
  let count = fixed_{$path}
  foreach side p n
    let fixed = abs(@n.xq.xcore.xmp{$side}_{$path}.nsg13_lv_pmos[ids])/count
    let fixed_n = abs(@n.xq.xcore.xmn{$side}_{$path}.nsg13_lv_nmos[ids])/count
    let finger_rel = abs(@n.xq.xcore.xmp{$side}_{$path}0.nsg13_lv_pmos[ids])/fixed
    let finger_n_rel = abs(@n.xq.xcore.xmn{$side}_{$path}0.nsg13_lv_nmos[ids])/fixed_n
    let fixed_ua = fixed*1e6
    echo "path $path side $side: fixed finger $&fixed_ua uA"
    echo "finger_rel = $&finger_rel"
    echo "finger_n_rel = $&finger_n_rel"
  end
  let fixed = (abs(@n.xq.xcore.xmpp_{$path}.nsg13_lv_pmos[ids]) + abs(@n.xq.xcore.xmpn_{$path}.nsg13_lv_pmos[ids]))/(2*count)
  let fingers = 1
  foreach bit 0 1 2 3 4
    let slice = abs(@n.xq.xcore.xmpp_{$path}{$bit}.nsg13_lv_pmos[ids]) + abs(@n.xq.xcore.xmpn_{$path}{$bit}.nsg13_lv_pmos[ids])
    let error = slice/2/fixed - fingers
    echo "slice{$bit}_err_fingers = $&error"
    let fingers = 2*fingers
  end
end
.endc
.end
