* vco_core from a supply ramp, gates through 1 kOhm, each ring held until the ramp ends
vdda vdda 0 pwl(0 0 50n {vdd})
vgate gate_s 0 {vgate}
rgp gate_s gp 1k
rgn gate_s gn 1k
xcore gp gn
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20
+ vrp vrn vdda 0 dp dn hold vco_core

* cascodes bypassed, as in HR
vcasc vcasc 0 0
vbypass bypass_b 0 0
xcasp vdda dp vcasc bypass_b cascode
xcasn vdda dn vcasc bypass_b cascode

* tap wires
cwp0 tp0 0 10f
cwp1 tp1 0 10f
cwp2 tp2 0 10f
cwp3 tp3 0 10f
cwp4 tp4 0 10f
cwp5 tp5 0 10f
cwp6 tp6 0 10f
cwp7 tp7 0 10f
cwp8 tp8 0 10f
cwp9 tp9 0 10f
cwp10 tp10 0 10f
cwp11 tp11 0 10f
cwp12 tp12 0 10f
cwp13 tp13 0 10f
cwp14 tp14 0 10f
cwp15 tp15 0 10f
cwp16 tp16 0 10f
cwp17 tp17 0 10f
cwp18 tp18 0 10f
cwp19 tp19 0 10f
cwp20 tp20 0 10f
cwn0 tn0 0 10f
cwn1 tn1 0 10f
cwn2 tn2 0 10f
cwn3 tn3 0 10f
cwn4 tn4 0 10f
cwn5 tn5 0 10f
cwn6 tn6 0 10f
cwn7 tn7 0 10f
cwn8 tn8 0 10f
cwn9 tn9 0 10f
cwn10 tn10 0 10f
cwn11 tn11 0 10f
cwn12 tn12 0 10f
cwn13 tn13 0 10f
cwn14 tn14 0 10f
cwn15 tn15 0 10f
cwn16 tn16 0 10f
cwn17 tn17 0 10f
cwn18 tn18 0 10f
cwn19 tn19 0 10f
cwn20 tn20 0 10f

* Each ring is held by its HOLD device until the ramp is over, so it starts decided.
vhold hold 0 pwl(0 {vdd} 60n {vdd} 65n 0)
