rate_reltol_hr: ring frequency of the core alone in HR at three reltol settings
.param vgate=0.85
.include header.sp
.include core.inc

.option method=gear reltol=1e-3
.control
set num_threads=1
save v(tp0) v(vrp)
foreach rel 1e-3 3e-3 1e-2
  option reltol=$rel
  tran 0.5n 0.5u
  meas tran vring_p_v avg v(vrp) from=0.1u to=0.5u
  let th = vring_p_v/2
  meas tran t_first when v(tp0)=$&th rise=1 td=0.1u
  meas tran t_last when v(tp0)=$&th rise=9 td=0.1u
  let ring_mhz = 8e-6/(t_last - t_first)
  echo "reltol $rel: hr_ring_mhz = $&ring_mhz"
  rusage tranpoints trantime
end
.endc
.end
