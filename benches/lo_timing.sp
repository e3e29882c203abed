* Cherm LO generator timing at 2.8 GHz

.param period=357.142857p
.param vbias=0.3

* supply and stimuli
Vdd vdd 0 {vdd}
Vclk clksrc 0 PULSE(0 {vdd} 0.2n 40p 40p {period/2-40p} {period})
Rclk clksrc clk 50
Vrst rstsrc 0 PWL(0 {vdd} 1.5n {vdd} 1.54n 0)
Rrst rstsrc rst 50
Vbias bias 0 {vbias}

XLO vdd 0 clk rst lo_ie_p lo_ie_n lo_ic_p lo_ic_n lo_il_p lo_il_n
+ lo_qe_p lo_qe_n lo_qc_p lo_qc_n lo_ql_p lo_ql_n cherm_lo

* switch loads, the two quadrature cores with their transconductors off
XCI vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0
+ bias bias bias bias bias bias bias bias bias bias bias bias bias bias
+ lo_ie_p lo_ie_n lo_ic_p lo_ic_n lo_il_p lo_il_n 0 0 0 0 0 0 0 0 0 0 cherm_core
XCQ vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0
+ bias bias bias bias bias bias bias bias bias bias bias bias bias bias
+ lo_qe_p lo_qe_n lo_qc_p lo_qc_n lo_ql_p lo_ql_n 0 0 0 0 0 0 0 0 0 0 cherm_core

* wire loads
Cwire_ie_p lo_ie_p 0 20f
Cwire_ie_n lo_ie_n 0 20f
Cwire_ic_p lo_ic_p 0 20f
Cwire_ic_n lo_ic_n 0 20f
Cwire_il_p lo_il_p 0 20f
Cwire_il_n lo_il_n 0 20f
Cwire_qe_p lo_qe_p 0 20f
Cwire_qe_n lo_qe_n 0 20f
Cwire_qc_p lo_qc_p 0 20f
Cwire_qc_n lo_qc_n 0 20f
Cwire_ql_p lo_ql_p 0 20f
Cwire_ql_n lo_ql_n 0 20f

* Tie every node to ground through 1 Tohm. The dynamic nodes float in the operating point,
* and at ss_cold their leakage alone is too small for it to converge.
.options method=gear reltol=1e-4 rshunt=1e9

.control
set num_threads=1
save vdd#branch v(vdd) v(clk) v(xlo.ck) v(xlo.ckc) v(xlo.q0) v(xlo.q1n) v(xlo.q2) v(xlo.q3n)
+ v(xlo.x0) v(xlo.x1) v(xlo.x2) v(xlo.x3) v(xlo.xr000.x) v(xlo.xr315.x) v(xlo.xr225.x)
+ v(lo_ie_p) v(lo_ie_n) v(lo_ic_p) v(lo_ic_n) v(lo_il_p) v(lo_il_n)
+ v(lo_qe_p) v(lo_qe_n) v(lo_qc_p) v(lo_qc_n) v(lo_ql_p) v(lo_ql_n)
tran 1p 14n 0 2p
rusage time

let tclk = 357.142857e-12
let tlo = 8*tclk
let vs = v(vdd)[0]
let half = vs/2
let low = 0.1*vs
let high = 0.9*vs
let fails = 0

* check the counter state just before reset release (0000 reads q0 = 0, q1n = 1, q2 = 0, q3n = 1)
let tchk = 1.4e-9
meas tran rq0 find v(xlo.q0) at=$&tchk
meas tran rq1 find v(xlo.q1n) at=$&tchk
meas tran rq2 find v(xlo.q2) at=$&tchk
meas tran rq3 find v(xlo.q3n) at=$&tchk
let reset_ok = (rq0 lt low) and (rq1 gt high) and (rq2 lt low) and (rq3 gt high)
echo "lo_reset_ok = $&reset_ok"

* measure each output over one LO period after settling
let t0 = 8e-9
compose phases values 315 135 0 180 45 225 45 225 90 270 135 315
let idx = 0
let duty_min = 100
let duty_max = 0
let rise_max = 0
let fall_max = 0
let erise = vector(12)
let efall = vector(12)
foreach out ie_p ie_n ic_p ic_n il_p il_n qe_p qe_n qc_p qc_n ql_p ql_n
  let tr1 = -1
  let tf1 = -1
  let tr2 = -1
  let t10 = -1
  let t90 = -1
  let u90 = -1
  let u10 = -1
  meas tran tr1 when v(lo_$out)=$&half rise=1 td=$&t0
  meas tran tf1 when v(lo_$out)=$&half fall=1 td=$&tr1
  meas tran tr2 when v(lo_$out)=$&half rise=1 td=$&tf1
  meas tran t10 when v(lo_$out)=$&low rise=1 td=$&t0
  meas tran t90 when v(lo_$out)=$&high rise=1 td=$&t10
  meas tran u90 when v(lo_$out)=$&high fall=1 td=$&t0
  meas tran u10 when v(lo_$out)=$&low fall=1 td=$&u90
  if (tr1 lt t0) or (tf1 lt tr1) or (tr2 lt tf1) or (t10 lt t0) or (t90 lt t10) or (u90 lt t0) or (u10 lt u90)
    let fails = fails + 1
    echo "missing edge on lo_$out"
  end
  let lop = tr2 - tr1
  if abs(lop - tlo) gt 5e-12
    let fails = fails + 1
    echo "lo_$out period wrong"
  end
  let duty = 100*(tf1 - tr1)/lop
  if duty lt duty_min
    let duty_min = duty
  end
  if duty gt duty_max
    let duty_max = duty
  end
  if (t90 - t10) gt rise_max
    let rise_max = t90 - t10
  end
  if (u10 - u90) gt fall_max
    let fall_max = u10 - u90
  end
  let erise[idx] = tr1 - phases[idx]*tlo/360
  let efall[idx] = tf1 - phases[idx]*tlo/360
  let idx = idx + 1
end

* fold the edge offsets onto one LO period and take the worst distance from their mean
let erise = erise - tlo*floor((erise - erise[0])/tlo + 0.5)
let efall = efall - tlo*floor((efall - efall[0])/tlo + 0.5)
let skew_rise = maximum(abs(erise - mean(erise)))
let skew_fall = maximum(abs(efall - mean(efall)))
let skew = 1e12*skew_rise
if skew_fall gt skew_rise
  let skew = 1e12*skew_fall
end
let rise_ps = 1e12*rise_max
let fall_ps = 1e12*fall_max
let spread_rise = 1e12*(maximum(erise) - minimum(erise))
let spread_fall = 1e12*(maximum(efall) - minimum(efall))
echo "lo_rise_edge_spread_ps = $&spread_rise"
echo "lo_fall_edge_spread_ps = $&spread_fall"

* worst counter and retiming setup, data settled at 10 or 90 percent before the next rising clock
let margin = 1
set counter_nodes = ( x0 x1 x2 x3 )
set retime_nodes = ( xr000.x xr315.x xr225.x )
foreach group 1 2
 if $group = 1
  set clock = ckc
  set nodes = ( $counter_nodes )
 else
  set clock = ck
  set nodes = ( $retime_nodes )
 end
 foreach node $nodes
  let tx = -1
  let tc = -1
  meas tran tx when v(xlo.$node)=$&high rise=1 td=$&t0
  meas tran tc when v(xlo.$clock)=$&half rise=1 td=$&tx
  if (tx lt t0) or (tc lt tx)
    let fails = fails + 1
    echo "missing rise on $node"
  end
  if (tc - tx) lt margin
    let margin = tc - tx
  end
  let tx = -1
  let tc = -1
  meas tran tx when v(xlo.$node)=$&low fall=1 td=$&t0
  meas tran tc when v(xlo.$clock)=$&half rise=1 td=$&tx
  if (tx lt t0) or (tc lt tx)
    let fails = fails + 1
    echo "missing fall on $node"
  end
  if (tc - tx) lt margin
    let margin = tc - tx
  end
 end
end
let margin_ps = 1e12*margin
let path_ps = 1e12*(tclk - margin)

* average supply power over two LO periods
let t1 = t0 + 2*tlo
meas tran isup avg vdd#branch from=$&t0 to=$&t1
let power_mw = -1e3*isup*vs

* a missing edge or a wrong state voids every figure
if (fails gt 0) or (reset_ok lt 0.5)
  let duty_min = 0
  let duty_max = 100
  let skew = 1000
  let rise_ps = 1000
  let margin_ps = -1000
  let path_ps = 1000
end
echo "lo_checks_failed = $&fails"
echo "lo_setup_margin_ps = $&margin_ps"
echo "lo_path_ps = $&path_ps"
echo "lo_duty_min_pct = $&duty_min"
echo "lo_duty_max_pct = $&duty_max"
echo "lo_skew_ps = $&skew"
echo "lo_rise_ps = $&rise_ps"
echo "lo_fall_ps = $&fall_ps"
echo "lo_power_mw = $&power_mw"

* keep the settled LO lines for the datasheet plots
let cut-tstart = t0
let cut-tstop = 14e-9
cutout v(lo_ie_p) v(lo_ie_n) v(lo_ic_p) v(lo_ic_n) v(lo_il_p) v(lo_il_n) v(lo_qe_p) v(lo_qe_n) v(lo_qc_p) v(lo_qc_n) v(lo_ql_p) v(lo_ql_n)
set wr_singlescale
set wr_vecnames
wrdata lo_phases.txt v(lo_ie_p) v(lo_ie_n) v(lo_ic_p) v(lo_ic_n) v(lo_il_p) v(lo_il_n) v(lo_qe_p) v(lo_qe_n) v(lo_qc_p) v(lo_qc_n) v(lo_ql_p) v(lo_ql_n)
.endc
.end
