rate_xtrtol_hr: ring frequency and rate of the core with 42 shifters and bridges in HR at three xtrtol settings
* ngspice lowers trtol to 1 in any deck with XSPICE devices unless xtrtol is set.
.param vgate=0.85
.include header.sp
.include core.inc
.include shifters.inc

.option method=gear reltol=1e-3
.control
set num_threads=1
save v(tp0) v(vrp)
foreach tol 1 3 7
  set xtrtol=$tol
  tran 0.5n 0.4u
  meas tran vring_p_v avg v(vrp) from=0.1u to=0.4u
  let th = vring_p_v/2
  meas tran t_first when v(tp0)=$&th rise=1 td=0.1u
  meas tran t_last when v(tp0)=$&th rise=7 td=0.1u
  let ring_mhz = 6e-6/(t_last - t_first)
  echo "xtrtol $tol: hr_ring_mhz = $&ring_mhz"
  rusage traniter tranpoints trantime
end
.endc
.end
