tuning: one channel's rest frequency and ring current at a fixed gate level
.param vgate = 0.5
.param cnode = 20f
vdda vdda 0 {vdd}
vsup vdda vdda_f 0
vg gate 0 {vgate}
xfol vdda_f gate vring 0 follower
xring t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 vring 0 ring

* two shifter inputs and wire at each tap
ct0 t0 0 {cnode}
ct1 t1 0 {cnode}
ct2 t2 0 {cnode}
ct3 t3 0 {cnode}
ct4 t4 0 {cnode}
ct5 t5 0 {cnode}
ct6 t6 0 {cnode}
ct7 t7 0 {cnode}
ct8 t8 0 {cnode}
ct9 t9 0 {cnode}
ct10 t10 0 {cnode}
ct11 t11 0 {cnode}
ct12 t12 0 {cnode}
ct13 t13 0 {cnode}
ct14 t14 0 {cnode}
ct15 t15 0 {cnode}
ct16 t16 0 {cnode}
ct17 t17 0 {cnode}
ct18 t18 0 {cnode}
ct19 t19 0 {cnode}
ct20 t20 0 {cnode}

.option method=gear reltol=1e-3
.control
set num_threads=1
tran TSTEP TSTOP
let phase = v(t0) - v(t1)
meas tran t_first when phase=0 rise=3
meas tran t_last when phase=0 rise=11
meas tran i_ring avg i(vsup) from=t_first to=t_last
let f_mhz = 8 / (t_last - t_first) / 1e6
let i_ua = i_ring * 1e6
echo "f_mhz = $&f_mhz"
echo "i_ua = $&i_ua"
.endc
.end
