power: analog supply power in both modes from a settled start
.include ../spice/vco_core.sp
.include ../spice/wireload.sp

* The VDDA side of the converter. The rings' next stage, two shifters a tap,
* stands here as its gate capacitance (about 20 fF a tap from the shifter's
* input devices), because the operating point of 42 shifter latches does not
* converge. VDDA power does not depend on what lies behind the shifters.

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

* The operating point sets bias and gates with SETTLE high, so the gates start
* at the bias level, as just after SETTLE falls. An operating point with SETTLE
* low is not used because gmin pulls the high-ohmic gates far off their rest
* level. The rings leave their balanced operating point by themselves.
.param hr = 0
vsettle settle_s 0 pwl(0 {vddd} 0.2u {vddd} 0.21u 0)
xbset settle settle_s vddd 0 sg13g2_buf_1
vmode mode_s 0 {hr*vddd}
xbmode mode_a mode_s vddd 0 sg13g2_buf_1

xbias iref mode_a bias vdda vddd 0 biasgen
xprp bias inp settle vddd 0 pseudores
xprn bias inn settle vddd 0 pseudores
xcore inp inn
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20
+ vrp vrn vdda 0 vco_core

* shifter inputs at each tap
clsp0 tp0 0 20f
clsp1 tp1 0 20f
clsp2 tp2 0 20f
clsp3 tp3 0 20f
clsp4 tp4 0 20f
clsp5 tp5 0 20f
clsp6 tp6 0 20f
clsp7 tp7 0 20f
clsp8 tp8 0 20f
clsp9 tp9 0 20f
clsp10 tp10 0 20f
clsp11 tp11 0 20f
clsp12 tp12 0 20f
clsp13 tp13 0 20f
clsp14 tp14 0 20f
clsp15 tp15 0 20f
clsp16 tp16 0 20f
clsp17 tp17 0 20f
clsp18 tp18 0 20f
clsp19 tp19 0 20f
clsp20 tp20 0 20f
clsn0 tn0 0 20f
clsn1 tn1 0 20f
clsn2 tn2 0 20f
clsn3 tn3 0 20f
clsn4 tn4 0 20f
clsn5 tn5 0 20f
clsn6 tn6 0 20f
clsn7 tn7 0 20f
clsn8 tn8 0 20f
clsn9 tn9 0 20f
clsn10 tn10 0 20f
clsn11 tn11 0 20f
clsn12 tn12 0 20f
clsn13 tn13 0 20f
clsn14 tn14 0 20f
clsn15 tn15 0 20f
clsn16 tn16 0 20f
clsn17 tn17 0 20f
clsn18 tn18 0 20f
clsn19 tn19 0 20f
clsn20 tn20 0 20f

xwires inp inn vrp vrn clkb
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20
+ sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 sn19 sn20
+ 0 vcoadc_wires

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
tran 0.5n 0.7u
let supply = -v(vdda) * i(vdda)
meas tran hr_supply avg supply from=0.3u to=0.7u
let hr_power_uw = hr_supply * 1e6
echo "hr_power_uw = $&hr_power_uw"
.endc
.end
