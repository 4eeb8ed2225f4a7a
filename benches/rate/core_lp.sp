rate_core_lp: simulation rate of the core alone, 1 us of LP
.param vgate=0.47
.include header.sp
.include core.inc

.option method=gear reltol=1e-3
.control
set num_threads=1
save v(tp0) v(tn0) v(vrp) v(vrn)
tran 5n 1u
meas tran vring_p_v avg v(vrp) from=100n to=1u
let th = vring_p_v/2
echo "sim_us = 1.0"
echo "vring_p_v = $&vring_p_v"
rusage totiter traniter tranpoints trantime
.endc
.end
