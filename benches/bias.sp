Bias taps, IREF mirror headroom, HR ladder current and the LP rest frequency of one channel
.param cnode=20f

* supplies and the IREF mirror
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref nref 0 0.5u
XMR nref nref vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML iref_lp nref vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH iref_hr nref vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* HR tap, unloaded, with the ladder's VDDA draw apart
Vmode_hr mode_hr 0 {vddd}
Vladder_hr vdda vdda_hr 0
xbias_hr iref_hr mode_hr bias_hr prbias_hr vdda_hr vddd 0 vcasc_hr bypass_hr biasgen

* one LP channel, settled
Vmode_lp mode_lp 0 0
Vsettle settle 0 0
Vladder_lp vdda vdda_lp 0
xbias_lp iref_lp mode_lp bias_lp prbias_lp vdda_lp vddd 0 vcasc_lp bypass_lp biasgen
xres bias_lp gate prbias_lp settle mode_lp vddd 0 pseudores
Vmic mic 0 0
Cmic mic gate 1.5p
Cpad gate 0 0.3p
Vsup vdda vdda_f 0
xcas vdda_f drain vcasc_lp bypass_lp cascode
xfol drain gate vring 0 follower
xring t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 vring 0 0 ring

* shifter input and wire at each tap
Ct0 t0 0 {cnode}
Ct1 t1 0 {cnode}
Ct2 t2 0 {cnode}
Ct3 t3 0 {cnode}
Ct4 t4 0 {cnode}
Ct5 t5 0 {cnode}
Ct6 t6 0 {cnode}
Ct7 t7 0 {cnode}
Ct8 t8 0 {cnode}
Ct9 t9 0 {cnode}
Ct10 t10 0 {cnode}
Ct11 t11 0 {cnode}
Ct12 t12 0 {cnode}
Ct13 t13 0 {cnode}
Ct14 t14 0 {cnode}
Ct15 t15 0 {cnode}
Ct16 t16 0 {cnode}
Ct17 t17 0 {cnode}
Ct18 t18 0 {cnode}
Ct19 t19 0 {cnode}
Ct20 t20 0 {cnode}

* start the ring from one tap, with the gate held where the operating point
* with the ring free put it; with tap 0 held, the operating point alone does
* not find the gate at slow
.param gate0 = 0
.ic v(t0)=0 v(gate)={gate0}
.option method=gear reltol=1e-4

.control
set num_threads=1
op
let lp_bias_v = v(bias_lp)
let hr_bias_v = v(bias_hr)
let mirror_vds_v = v(vdda) - v(iref_hr)
let hr_ladder_ua = i(Vladder_hr) * 1e6
let hr_ladder_uw = hr_ladder_ua * v(vdda)
let lp_ladder_na = i(Vladder_lp) * 1e9
print lp_bias_v hr_bias_v mirror_vds_v hr_ladder_ua hr_ladder_uw lp_ladder_na
let gate_rest = v(gate)
alterparam gate0 = $&gate_rest
reset
tran 5n 8u
let phase = v(t0) - v(t1)
meas tran t_first when phase=0 rise=3
meas tran t_last when phase=0 rise=11
meas tran i_ring avg i(Vsup) from=t_first to=t_last
let lp_rest_mhz = 8 / (t_last - t_first) / 1e6
let lp_ring_ua = i_ring * 1e6
print lp_rest_mhz lp_ring_ua
.endc
.end
