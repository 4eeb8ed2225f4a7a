power: analog supply power in both modes from a settled start
.include ../spice/vcoadc.sp
.include ../spice/vco_core.sp
.include ../spice/wireload.sp

* VDDA feeds the converter and the IREF mirror's output, the reference branch has its own
vdda vdda 0 {vdd}
vref vref 0 {vdd}
vddd vddd 0 {vddd}
xmref pref pref vref vref sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmout iref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iref pref 0 0.5u

* microphone at rest
cmicp 0 inp 1.5p
cmicn 0 inn 1.5p
cpadp inp 0 0.3p
cpadn inn 0 0.3p

* The operating point sets bias and gates with SETTLE high. The rings leave
* their balanced operating point by themselves within 100 ns.
.param hr = 0
vsettle settle_l 0 pwl(0 {vddd} 0.2u {vddd} 0.21u 0)
vmode mode_l 0 {hr*vddd}
vclk clk_s 0 pulse(0 {vddd} 0 1n 1n 390n 781.25n)
rclk clk_s clk 1k

xdut inp inn iref clk settle_l mode_l
+ qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10 qp11 qp12 qp13 qp14 qp15 qp16 qp17 qp18 qp19 qp20 qp21 qp22 qp23 qp24
+ qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 qn12 qn13 qn14 qn15 qn16 qn17 qn18 qn19 qn20 qn21 qn22 qn23 qn24
+ php phn vdda vddd 0 vcoadc

.option method=gear reltol=1e-3
.control
set num_threads=1
save v(vdda) i(vdda)
tran 5n 8u
let supply = -v(vdda) * i(vdda)
meas tran lp_supply avg supply from=3u to=8u
let lp_power_uw = lp_supply * 1e6
echo "lp_power_uw = $&lp_power_uw"
alterparam hr = 1
reset
tran 0.5n 2u
let supply = -v(vdda) * i(vdda)
meas tran hr_supply avg supply from=1u to=2u
let hr_power_uw = hr_supply * 1e6
echo "hr_power_uw = $&hr_power_uw"
.endc
.end
