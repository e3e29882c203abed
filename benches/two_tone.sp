* Cherm in-band two-tone test at fLO 0.35 GHz
.include benches/chain_circuit.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear rshunt=1e9 klu

* tones of 10 mV on IF bins 4 and 6, third-order products on bins 2 and 8
* Bins 3 and 5 would put the fifth-order product on the lower third-order bin.
alter @vrfp1[sin] = [ 0 5m 371.875meg 0 0 0 ]
alter @vrfn1[sin] = [ 0 5m 371.875meg 0 0 180 ]
alter @vrfp3[sin] = [ 0 5m 382.8125meg 0 0 0 ]
alter @vrfn3[sin] = [ 0 5m 382.8125meg 0 0 180 ]
alter @vrfp5[sin] = [ 0 0 1.7773438e9 0 0 0 ]
alter @vrfn5[sin] = [ 0 0 1.7773438e9 0 0 180 ]

* settle for 20 ns, then one window of 64 LO cycles
save v(ip) v(in) v(qp) v(qn) v(rfp) v(rfn)
tran 2p 203.5n 0 10p
rusage all

let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let vrf = v(rfp) - v(rfn)
wrdata two_tone.txt vi vq vrf

* report the simulator's own CPU time, which its usage report does not give
set simulator = $$
echo "simulator process status:"
shell cat /proc/$simulator/stat
.endc
.end
