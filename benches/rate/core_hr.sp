rate_core_hr: simulation rate of the core alone, 0.2 us of HR
.param vgate=0.85
.include header.sp
.include core.inc

.option method=gear reltol=1e-3
.control
set num_threads=1
save v(tp0) v(tn0) v(vrp) v(vrn)
tran 0.5n 0.2u
meas tran vring_p_v avg v(vrp) from=100n to=0.2u
let th = vring_p_v/2
echo "sim_us = 0.2"
echo "vring_p_v = $&vring_p_v"
rusage totiter traniter tranpoints trantime
.endc
.end
