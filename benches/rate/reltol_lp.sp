rate_reltol_lp: ring frequency of the core alone in LP at three reltol settings
.param vgate=0.47
.include header.sp
.include core.inc

.option method=gear reltol=1e-3
.control
set num_threads=1
save v(tp0) v(vrp)
foreach rel 1e-3 3e-3 1e-2
  option reltol=$rel
  tran 5n 4u
  meas tran vring_p_v avg v(vrp) from=0.5u to=4u
  let th = vring_p_v/2
  meas tran t_first when v(tp0)=$&th rise=1 td=0.5u
  meas tran t_last when v(tp0)=$&th rise=5 td=0.5u
  let ring_mhz = 4e-6/(t_last - t_first)
  echo "reltol $rel: lp_ring_mhz = $&ring_mhz"
  rusage tranpoints trantime
end
.endc
.end
