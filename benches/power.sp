power: supply power in both modes from a settled start
.include ../spice/vcoadc.sp
.include ../spice/vcoadc_analog.sp
.include ../spice/shifter_load.sp
.include ../spice/vco_core.sp
.include ../spice/flop_load.sp
.include ../spice/wireload.sp
.include ../spice/settled_gate.sp

* VDDA feeds the converter and the IREF mirror's output, the reference branch has its own
vdda vdda 0 {vdd}
vref vref 0 {vdd}
vddd vddd 0 {vddd}
xmref pref pref vref vref sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmout iref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iref pref 0 0.5u
cpref pref vref 1p

* shadow channel on its own supplies
vshadow vshadow 0 {vdd}
vshadow_d vshadow_d 0 {vddd}
xshadow pref pin vshadow vshadow_d 0 settled_gate
vpin pin_on 0 pwl(0 {settled} 1n {settled} 1.1n 0)
spinp inp pin pin_on 0 swpin
spinn inn pin pin_on 0 swpin
.model swpin sw vt=0.5 vh=0.1 ron=1k roff=1e18

* microphone at rest
cmicp 0 inp 1.5p
cmicn 0 inn 1.5p
cpadp inp 0 0.3p
cpadn inn 0 0.3p

* LP power is taken at the settled rest level. A shadow channel (bias,
* pseudo-resistor and follower, with the ring as the follower bench's DC load)
* finds that level, and a switch holds both gates at it through the operating
* point until 1 ns. The shadow runs from supplies of its own, so it is not
* counted. The LP release run and the HR run start with SETTLE high, so the
* gates sit at the bias level, as just after SETTLE falls; in HR that level is
* above the settled one at typ, so the HR figure is the higher one. Tap 0 of
* each ring is held low in the operating point, so the rings and shifters start
* decided. The clock is parked, since it loads VDDD only.
.param hr = 0 settled = 1 shifters = 1
vsettle settle_s 0 pwl(0 {(1 - settled)*vddd} 0.2u {(1 - settled)*vddd} 0.21u 0)
rsettle settle_s settle_l 1k
vmode mode_s 0 {hr*vddd}
rmode mode_s mode_l 1k
* rings running: HOLD low through a source impedance
vhold hold_s 0 0
rhold hold_s hold_l 1k
vclk clk_s 0 0
rclk clk_s clk 1k

* The runs that measure VDDD hold the 42 shifters. The LP release run reads
* VDDA only, so its taps carry the shifter inputs and wire instead.
.if (shifters == 1)
xdut inp inn iref clk clkb settle_l mode_l hold_l
+ ph_p sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20
+ ph_n sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 sn19 sn20
+ vdda vddd 0 vcoadc
.ic v(xdut.tp0)=0 v(xdut.tn0)=0
.else
xana inp inn iref settle_l mode_l hold_l
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20
+ vrp vrn vdda vddd 0 vcoadc_analog
.ic v(tp0)=0 v(tn0)=0
.endif

.option method=gear reltol=1e-3
.control
set num_threads=1

* LP, gates settled, with the shifters
save v(vdda) i(vdda) v(vddd) i(vddd)
tran 5n 5u
let analog = -v(vdda) * i(vdda)
let digital = -v(vddd) * i(vddd)
meas tran lp_supply avg analog from=1u to=5u
meas tran lp_digital_supply avg digital from=1u to=5u
meas tran lp_digital avg i(vddd) from=1u to=5u
let lp_power_uw = lp_supply * 1e6
let lp_vddd_ua = -lp_digital * 1e6
let lp_total_power_uw = (lp_supply + lp_digital_supply) * 1e6
echo "lp_power_uw = $&lp_power_uw"
echo "lp_vddd_ua = $&lp_vddd_ua"
echo "lp_total_power_uw = $&lp_total_power_uw"

* LP, gates at the bias level, VDDA only
alterparam settled = 0
alterparam shifters = 0
reset
save v(vdda) i(vdda)
tran 5n 5u
let analog = -v(vdda) * i(vdda)
meas tran lp_release_supply avg analog from=1u to=5u
let lp_release_power_uw = lp_release_supply * 1e6
echo "lp_release_power_uw = $&lp_release_power_uw"

* HR, with the shifters
alterparam hr = 1
alterparam shifters = 1
reset
save v(vdda) i(vdda) i(vddd)
tran 0.5n 1u
let analog = -v(vdda) * i(vdda)
meas tran hr_supply avg analog from=0.4u to=1u
meas tran hr_digital avg i(vddd) from=0.4u to=1u
let hr_power_uw = hr_supply * 1e6
let hr_vddd_ua = -hr_digital * 1e6
echo "hr_power_uw = $&hr_power_uw"
echo "hr_vddd_ua = $&hr_vddd_ua"
.endc
.end
