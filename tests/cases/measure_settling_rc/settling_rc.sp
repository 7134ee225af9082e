single-pole step of 64 LSB on each pin with tau = 0.5 ns, written in the settling bench format
* Each pin and the difference settle to 0.5 LSB after tau ln(128) = 2.4260 ns.
i1 0 n pulse(0 250.9804u 2n 1p 1p 100n 200n)
r1 n b 500
vp b 0 0
c1 n 0 1p
.control
set num_threads=1
tran 20p 10n 0 20p
let ip = i(vp) + 3.9215686e-4
let in = 1e-3 - ip
set wr_singlescale
set wr_vecnames
wrdata settling.dat ip in
.endc
.end
