power: analog supply power in both modes from a settled start
.include ../spice/vco_core.sp
.include ../spice/wireload.sp

* The VDDA side of the converter with the rings' real load, the shifters.
* VDDA power does not depend on the samplers behind the shifters, so they are
* left out to halve the run time, and their D inputs are kept as capacitance.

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

* channel p shifters, each with a sampler's D input
xlsp0 tp0 tp1 sp0 vddd 0 lvlshift
xlsp1 tp1 tp2 sp1 vddd 0 lvlshift
xlsp2 tp2 tp3 sp2 vddd 0 lvlshift
xlsp3 tp3 tp4 sp3 vddd 0 lvlshift
xlsp4 tp4 tp5 sp4 vddd 0 lvlshift
xlsp5 tp5 tp6 sp5 vddd 0 lvlshift
xlsp6 tp6 tp7 sp6 vddd 0 lvlshift
xlsp7 tp7 tp8 sp7 vddd 0 lvlshift
xlsp8 tp8 tp9 sp8 vddd 0 lvlshift
xlsp9 tp9 tp10 sp9 vddd 0 lvlshift
xlsp10 tp10 tp11 sp10 vddd 0 lvlshift
xlsp11 tp11 tp12 sp11 vddd 0 lvlshift
xlsp12 tp12 tp13 sp12 vddd 0 lvlshift
xlsp13 tp13 tp14 sp13 vddd 0 lvlshift
xlsp14 tp14 tp15 sp14 vddd 0 lvlshift
xlsp15 tp15 tp16 sp15 vddd 0 lvlshift
xlsp16 tp16 tp17 sp16 vddd 0 lvlshift
xlsp17 tp17 tp18 sp17 vddd 0 lvlshift
xlsp18 tp18 tp19 sp18 vddd 0 lvlshift
xlsp19 tp19 tp20 sp19 vddd 0 lvlshift
xlsp20 tp20 tp0 sp20 vddd 0 lvlshift
cdp0 sp0 0 2f
cdp1 sp1 0 2f
cdp2 sp2 0 2f
cdp3 sp3 0 2f
cdp4 sp4 0 2f
cdp5 sp5 0 2f
cdp6 sp6 0 2f
cdp7 sp7 0 2f
cdp8 sp8 0 2f
cdp9 sp9 0 2f
cdp10 sp10 0 2f
cdp11 sp11 0 2f
cdp12 sp12 0 2f
cdp13 sp13 0 2f
cdp14 sp14 0 2f
cdp15 sp15 0 2f
cdp16 sp16 0 2f
cdp17 sp17 0 2f
cdp18 sp18 0 2f
cdp19 sp19 0 2f
cdp20 sp20 0 2f

* channel n shifters, each with a sampler's D input
xlsn0 tn0 tn1 sn0 vddd 0 lvlshift
xlsn1 tn1 tn2 sn1 vddd 0 lvlshift
xlsn2 tn2 tn3 sn2 vddd 0 lvlshift
xlsn3 tn3 tn4 sn3 vddd 0 lvlshift
xlsn4 tn4 tn5 sn4 vddd 0 lvlshift
xlsn5 tn5 tn6 sn5 vddd 0 lvlshift
xlsn6 tn6 tn7 sn6 vddd 0 lvlshift
xlsn7 tn7 tn8 sn7 vddd 0 lvlshift
xlsn8 tn8 tn9 sn8 vddd 0 lvlshift
xlsn9 tn9 tn10 sn9 vddd 0 lvlshift
xlsn10 tn10 tn11 sn10 vddd 0 lvlshift
xlsn11 tn11 tn12 sn11 vddd 0 lvlshift
xlsn12 tn12 tn13 sn12 vddd 0 lvlshift
xlsn13 tn13 tn14 sn13 vddd 0 lvlshift
xlsn14 tn14 tn15 sn14 vddd 0 lvlshift
xlsn15 tn15 tn16 sn15 vddd 0 lvlshift
xlsn16 tn16 tn17 sn16 vddd 0 lvlshift
xlsn17 tn17 tn18 sn17 vddd 0 lvlshift
xlsn18 tn18 tn19 sn18 vddd 0 lvlshift
xlsn19 tn19 tn20 sn19 vddd 0 lvlshift
xlsn20 tn20 tn0 sn20 vddd 0 lvlshift
cdn0 sn0 0 2f
cdn1 sn1 0 2f
cdn2 sn2 0 2f
cdn3 sn3 0 2f
cdn4 sn4 0 2f
cdn5 sn5 0 2f
cdn6 sn6 0 2f
cdn7 sn7 0 2f
cdn8 sn8 0 2f
cdn9 sn9 0 2f
cdn10 sn10 0 2f
cdn11 sn11 0 2f
cdn12 sn12 0 2f
cdn13 sn13 0 2f
cdn14 sn14 0 2f
cdn15 sn15 0 2f
cdn16 sn16 0 2f
cdn17 sn17 0 2f
cdn18 sn18 0 2f
cdn19 sn19 0 2f
cdn20 sn20 0 2f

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
tran 0.5n 1.3u
let supply = -v(vdda) * i(vdda)
meas tran hr_supply avg supply from=0.5u to=1.3u
let hr_power_uw = hr_supply * 1e6
echo "hr_power_uw = $&hr_power_uw"
.endc
.end
