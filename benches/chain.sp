* Cherm whole chain at fLO 0.35 GHz
.include benches/chain_circuit.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear rshunt=1e9

* settle for 40 ns, then one window of 64 LO cycles
save v(ip) v(in) v(qp) v(qn) v(rfp) v(rfn) v(vdd) i(vdd)
tran 2p 223.5n 0 10p
rusage all

let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let vrf = v(rfp) - v(rfn)
let psupply = -v(vdd) * i(vdd)
wrdata chain.txt vi vq vrf psupply
.endc
.end
