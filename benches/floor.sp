* Cherm chain with the wanted tone alone
.include benches/chain_circuit.sp
.options method=gear rshunt=1e9 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* remove the harmonic tones
alterparam amp_third=0
alterparam amp_fifth=0
reset

* settle for 20 ns, then one window of 64 LO cycles
save v(ip) v(in) v(qp) v(qn) v(rfp) v(rfn)
tran 2p 203.5n 0 10p
rusage all

let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let vrf = v(rfp) - v(rfn)
wrdata wanted.txt vi vq vrf

* report the simulator's own CPU time, which its usage report does not give
set simulator = $$
echo "simulator process status:"
shell cat /proc/$simulator/stat
.endc
.end
