rest: low-power rest frequency of both rings at zero input
.include ../spice/vcoadc.sp
.include ../spice/vco_core.sp
.include ../spice/wireload.sp

* The operating point holds each gate where its pseudo-resistor carries the
* follower's gate current, which is the rest state at zero input. The rings
* leave their balanced operating point by themselves. A second run holds
* SETTLE high, so the gates sit at the bias level as they do just after
* SETTLE falls.
.param held = 0
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* IREF from a PMOS mirror on VDDA, its gate line decoupled to VDDA
xmref pref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmout iref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iref pref 0 0.5u
cpref pref vdda 1p

* microphone at rest, with its pad capacitance
cmicp 0 inp 1.5p
cmicn 0 inn 1.5p
cpadp inp 0 0.3p
cpadn inn 0 0.3p

* logic levels through a source impedance, LP, clock parked
vsettle settle_s 0 {held*vddd}
rsettle settle_s settle_l 1k
vmode mode_l 0 0
vclk clk_s 0 0
rclk clk_s clk 1k

xdut inp inn iref clk settle_l mode_l
+ qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10 qp11 qp12 qp13 qp14 qp15 qp16 qp17 qp18 qp19 qp20 qp21 qp22 qp23 qp24
+ qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 qn12 qn13 qn14 qn15 qn16 qn17 qn18 qn19 qn20 qn21 qn22 qn23 qn24
+ php phn vdda vddd 0 vcoadc

.option method=gear reltol=1e-3
.control
set num_threads=1
save v(xdut.tp0) v(xdut.tn0) v(xdut.vrp) v(xdut.vrn)
tran 5n 6.5u
meas tran vrp avg v(xdut.vrp) from=1u to=6.5u
let half = vrp / 2
meas tran tp_start when v(xdut.tp0)=half rise=2
meas tran tp_end when v(xdut.tp0)=half rise=10
meas tran tn_start when v(xdut.tn0)=half rise=2
meas tran tn_end when v(xdut.tn0)=half rise=10
let lp_rest_p_mhz = 8 / (tp_end - tp_start) / 1e6
let lp_rest_n_mhz = 8 / (tn_end - tn_start) / 1e6
echo "lp_rest_p_mhz = $&lp_rest_p_mhz"
echo "lp_rest_n_mhz = $&lp_rest_n_mhz"
echo "lp_vring_v = $&vrp"
alterparam held = 1
reset
tran 5n 8.5u
meas tran vrp_held avg v(xdut.vrp) from=1u to=8.5u
let half = vrp_held / 2
meas tran tp_start when v(xdut.tp0)=half rise=1
meas tran tp_end when v(xdut.tp0)=half rise=3
let lp_release_mhz = 2 / (tp_end - tp_start) / 1e6
echo "lp_release_mhz = $&lp_release_mhz"
.endc
.end
