* Cherm whole chain at fLO 0.35 GHz
.include benches/chain_circuit.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU factors the extracted cores' matrix in half the time of the default solver, on the
* same time points and within 1 nV. This deck runs no .noise, which KLU would break.
option method=gear rshunt=1e9 klu

* settle for 20 ns, then one window of 64 LO cycles
save v(ip) v(in) v(qp) v(qn) v(rfp) v(rfn) v(vdd) i(vdd)
tran 2p 203.5n 0 10p
rusage all

let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let vrf = v(rfp) - v(rfn)
let psupply = -v(vdd) * i(vdd)
wrdata chain.txt vi vq vrf psupply

* report the simulator's own CPU time, which its usage report does not give
set simulator = $$
echo "simulator process status:"
shell cat /proc/$simulator/stat
.endc
.end
