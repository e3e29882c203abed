* Cherm LO generator recovery from an invalid counter state

.param period=357.142857p
.param vbias=0.3

* supply and stimuli
Vdd vdd 0 {vdd}
Vclk clksrc 0 PULSE(0 {vdd} 0.2n 40p 40p {period/2-40p} {period})
Rclk clksrc clk 50
Vrst rstsrc 0 0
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

* Start the counter in the state given by the four bits (Q0 Q1 Q2 Q3). The stage outputs
* alternate in polarity, so q1n and q3n take the inverted bits. They float while the clock
* is low at the start.
.param start_q0=0 start_q1=1 start_q2=0 start_q3=0
.ic v(xlo.q0)={start_q0*vdd} v(xlo.q1n)={(1-start_q1)*vdd}
+ v(xlo.q2)={start_q2*vdd} v(xlo.q3n)={(1-start_q3)*vdd}

* Tie every node to ground through 1 Tohm. The dynamic nodes float in the operating point,
* and at ss_cold their leakage alone is too small for it to converge.
.options method=gear reltol=1e-4 rshunt=1e9

.control
set num_threads=1
set worst = 0
set all_ok = 1

* run once from every invalid state
* The bits are set with alterparam and a reset, which rebuilds the circuit and its .ic values,
* so all eight runs share one ngspice process.
foreach state 0100 1010 1101 0110 1011 0101 0010 1001
  echo "starting from $state"
  let digits = $state
  let bit0 = floor(digits/1000)
  let bit1 = floor(digits/100) - 10*bit0
  let bit2 = floor(digits/10) - 100*bit0 - 10*bit1
  let bit3 = digits - 1000*bit0 - 100*bit1 - 10*bit2
  let start_code = 8*bit0 + 4*bit1 + 2*bit2 + bit3
  set bit0 = $&bit0
  set bit1 = $&bit1
  set bit2 = $&bit2
  set bit3 = $&bit3
  set start_code = $&start_code
  alterparam start_q0=$bit0
  alterparam start_q1=$bit1
  alterparam start_q2=$bit2
  alterparam start_q3=$bit3
  reset
  destroy all

  save v(vdd) v(xlo.q0) v(xlo.q1n) v(xlo.q2) v(xlo.q3n)
  + v(lo_ie_p) v(lo_ie_n) v(lo_ic_p) v(lo_ic_n) v(lo_il_p) v(lo_il_n)
  + v(lo_qe_p) v(lo_qe_n) v(lo_qc_p) v(lo_qc_n) v(lo_ql_p) v(lo_ql_n)
  tran 1p 5.7n 0 5p

  let tclk = 357.142857e-12
  let tfirst = 0.2e-9 + 20e-12
  let vs = v(vdd)[0]
  let low = 0.2*vs
  let high = 0.8*vs

  * check the start state of the counter
  let tstart = 0.1e-9
  let sq0 = vs/2
  let sq1 = vs/2
  let sq2 = vs/2
  let sq3 = vs/2
  meas tran sq0 find v(xlo.q0) at=$&tstart
  meas tran sq1 find v(xlo.q1n) at=$&tstart
  meas tran sq2 find v(xlo.q2) at=$&tstart
  meas tran sq3 find v(xlo.q3n) at=$&tstart
  let want0 = $bit0
  let want1 = $bit1
  let want2 = $bit2
  let want3 = $bit3
  let start_ok = ((sq0 gt high) eq want0) and ((sq0 lt low) eq (1 - want0))
  let start_ok = start_ok and ((sq1 lt low) eq want1) and ((sq1 gt high) eq (1 - want1))
  let start_ok = start_ok and ((sq2 gt high) eq want2) and ((sq2 lt low) eq (1 - want2))
  let start_ok = start_ok and ((sq3 lt low) eq want3) and ((sq3 gt high) eq (1 - want3))
  echo "lo_start_ok_$state = $&start_ok"

  * read the retimed state once per clock, well clear of the output edges
  * Q0..Q3 are the 0, 45, 90 and 135 degree outputs, and every other output must agree.
  let nsamples = 15
  let codes = vector(15)
  let k = 0
  while k lt nsamples
    let ts = tfirst + (k + 1.2)*tclk
    let undecided = 0
    foreach out ie_p ie_n ic_p ic_n il_p il_n qe_p qe_n qc_p qc_n ql_p ql_n
      let level = -1
      meas tran level find v(lo_$out) at=$&ts
      if (level gt low) and (level lt high)
        let undecided = undecided + 1
      end
      let b_$out = level gt high
    end
    let agree = (b_ic_n eq (1 - b_ic_p)) and (b_il_n eq (1 - b_il_p)) and (b_qc_n eq (1 - b_qc_p))
    let agree = agree and (b_ql_n eq (1 - b_ql_p)) and (b_ie_p eq (1 - b_ql_p)) and (b_ie_n eq b_ql_p)
    let agree = agree and (b_qe_p eq b_il_p) and (b_qe_n eq (1 - b_il_p))
    let code = 8*b_ic_p + 4*b_il_p + 2*b_qc_p + b_ql_p
    if (undecided gt 0) or (agree lt 0.5)
      let code = 99
    end
    let codes[k] = code
    let k = k + 1
  end
  echo "retimed states from $state: $&codes"

  * successor in the valid cycle, 99 for the invalid states
  compose next values 8 0 99 1 99 99 99 3 12 99 99 99 14 99 15 7

  * find the first sample from which eight valid transitions follow
  let recover = 99
  let sequence_ok = 0
  let j = 0
  while (j le nsamples - 9) and (recover eq 99)
    let run = 0
    let i = j
    while i lt j + 8
      let now = codes[i]
      if now lt 16
        let expected = next[now]
        if (expected lt 16) and (codes[i + 1] eq expected)
          let run = run + 1
        end
      end
      let i = i + 1
    end
    if run eq 8
      let recover = j
      let sequence_ok = 1
    end
    let j = j + 1
  end

  * an unknown start state voids the result
  let start_code = $start_code
  if (start_ok lt 0.5) or (codes[0] ne start_code)
    let recover = 99
    let sequence_ok = 0
  end
  echo "lo_recover_$state = $&recover"

  * keep the worst over the states
  let worst = $worst
  if recover gt worst
    let worst = recover
  end
  set worst = $&worst
  if sequence_ok lt 0.5
    set all_ok = 0
  end
end

echo "lo_recover_clocks = $worst"
echo "lo_sequence_ok = $all_ok"
rusage all

* report the simulator's own CPU time, which its usage report does not give
set simulator = $$
echo "simulator process status:"
shell cat /proc/$simulator/stat
.endc
.end
