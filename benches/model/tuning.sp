* Tuning curve of ring P: the converter's analog transistors, each tap loaded by
* its shifter inputs and wire, gate P stepped and ring N at rest

* supplies, IREF mirror and the mode's bias, SETTLE low
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xmref pref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmout iref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iref pref 0 0.5u
cpref pref vdda 1p
vmode mode_s 0 {hr*vddd}
rmode mode_s mode_l 1k
* rings running: HOLD low through a source impedance
vhold hold_s 0 0
rhold hold_s hold_l 1k
vsettle settle_s 0 0
rsettle settle_s settle_l 1k

* Gate P follows the staircase source vgp, written with the run, and the
* pseudo-resistors only load it. Gate N is held at ground, so ring N stands
* still. Two running rings pull each other wherever their frequencies meet, by
* 0.2 % in LP, and the curve would then not be that of one ring.
vgn gn 0 0
xdut gp gn iref settle_l mode_l hold_l
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20
+ vrp vrn vdda vddd 0 vcoadc_analog

.ic v(tp0)=0 v(tn0)=0
.option method=gear reltol=1e-3
