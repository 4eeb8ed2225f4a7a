* one shifter a tap pair, each output loaded by a flip-flop D pin, wire and a bridge into the logic
vddd vddd 0 pwl(0 0 50n {vddd})
.param cload=6.55f
xsp0 tp0 tp1 sp0 vddd 0 lvlshift
xsp1 tp1 tp2 sp1 vddd 0 lvlshift
xsp2 tp2 tp3 sp2 vddd 0 lvlshift
xsp3 tp3 tp4 sp3 vddd 0 lvlshift
xsp4 tp4 tp5 sp4 vddd 0 lvlshift
xsp5 tp5 tp6 sp5 vddd 0 lvlshift
xsp6 tp6 tp7 sp6 vddd 0 lvlshift
xsp7 tp7 tp8 sp7 vddd 0 lvlshift
xsp8 tp8 tp9 sp8 vddd 0 lvlshift
xsp9 tp9 tp10 sp9 vddd 0 lvlshift
xsp10 tp10 tp11 sp10 vddd 0 lvlshift
xsp11 tp11 tp12 sp11 vddd 0 lvlshift
xsp12 tp12 tp13 sp12 vddd 0 lvlshift
xsp13 tp13 tp14 sp13 vddd 0 lvlshift
xsp14 tp14 tp15 sp14 vddd 0 lvlshift
xsp15 tp15 tp16 sp15 vddd 0 lvlshift
xsp16 tp16 tp17 sp16 vddd 0 lvlshift
xsp17 tp17 tp18 sp17 vddd 0 lvlshift
xsp18 tp18 tp19 sp18 vddd 0 lvlshift
xsp19 tp19 tp20 sp19 vddd 0 lvlshift
xsp20 tp20 tp0 sp20 vddd 0 lvlshift
xsn0 tn0 tn1 sn0 vddd 0 lvlshift
xsn1 tn1 tn2 sn1 vddd 0 lvlshift
xsn2 tn2 tn3 sn2 vddd 0 lvlshift
xsn3 tn3 tn4 sn3 vddd 0 lvlshift
xsn4 tn4 tn5 sn4 vddd 0 lvlshift
xsn5 tn5 tn6 sn5 vddd 0 lvlshift
xsn6 tn6 tn7 sn6 vddd 0 lvlshift
xsn7 tn7 tn8 sn7 vddd 0 lvlshift
xsn8 tn8 tn9 sn8 vddd 0 lvlshift
xsn9 tn9 tn10 sn9 vddd 0 lvlshift
xsn10 tn10 tn11 sn10 vddd 0 lvlshift
xsn11 tn11 tn12 sn11 vddd 0 lvlshift
xsn12 tn12 tn13 sn12 vddd 0 lvlshift
xsn13 tn13 tn14 sn13 vddd 0 lvlshift
xsn14 tn14 tn15 sn14 vddd 0 lvlshift
xsn15 tn15 tn16 sn15 vddd 0 lvlshift
xsn16 tn16 tn17 sn16 vddd 0 lvlshift
xsn17 tn17 tn18 sn17 vddd 0 lvlshift
xsn18 tn18 tn19 sn18 vddd 0 lvlshift
xsn19 tn19 tn20 sn19 vddd 0 lvlshift
xsn20 tn20 tn0 sn20 vddd 0 lvlshift
csp0 sp0 0 {cload}
csp1 sp1 0 {cload}
csp2 sp2 0 {cload}
csp3 sp3 0 {cload}
csp4 sp4 0 {cload}
csp5 sp5 0 {cload}
csp6 sp6 0 {cload}
csp7 sp7 0 {cload}
csp8 sp8 0 {cload}
csp9 sp9 0 {cload}
csp10 sp10 0 {cload}
csp11 sp11 0 {cload}
csp12 sp12 0 {cload}
csp13 sp13 0 {cload}
csp14 sp14 0 {cload}
csp15 sp15 0 {cload}
csp16 sp16 0 {cload}
csp17 sp17 0 {cload}
csp18 sp18 0 {cload}
csp19 sp19 0 {cload}
csp20 sp20 0 {cload}
csn0 sn0 0 {cload}
csn1 sn1 0 {cload}
csn2 sn2 0 {cload}
csn3 sn3 0 {cload}
csn4 sn4 0 {cload}
csn5 sn5 0 {cload}
csn6 sn6 0 {cload}
csn7 sn7 0 {cload}
csn8 sn8 0 {cload}
csn9 sn9 0 {cload}
csn10 sn10 0 {cload}
csn11 sn11 0 {cload}
csn12 sn12 0 {cload}
csn13 sn13 0 {cload}
csn14 sn14 0 {cload}
csn15 sn15 0 {cload}
csn16 sn16 0 {cload}
csn17 sn17 0 {cload}
csn18 sn18 0 {cload}
csn19 sn19 0 {cload}
csn20 sn20 0 {cload}

* Bridge delays stay well below a tap delay, since they default to 1 ns.
abridge [sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 sn19 sn20]
+ [dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15 dp16 dp17 dp18 dp19 dp20 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16 dn17 dn18 dn19 dn20] tap_bridge
.model tap_bridge adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=10p fall_delay=10p)
