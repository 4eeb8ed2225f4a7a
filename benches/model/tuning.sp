* Tuning curve of ring P: the converter's transistors, gate P stepped and ring N at rest

* supplies, IREF mirror and the mode's bias, clock parked, SETTLE low
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xmref pref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmout iref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iref pref 0 0.5u
cpref pref vdda 1p
vmode mode_s 0 {hr*vddd}
rmode mode_s mode_l 1k
vsettle settle_s 0 0
rsettle settle_s settle_l 1k
vclk clk_s 0 0
rclk clk_s clk 1k

* Gate P follows the staircase source vgp, written with the run, and the
* pseudo-resistors only load it. Gate N is held at ground, so ring N stands
* still. Two running rings pull each other wherever their frequencies meet, by
* 0.2 % in LP, and the curve would then not be that of one ring.
vgn gn 0 0
xdut gp gn iref clk clkb settle_l mode_l
+ ph_p sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20
+ ph_n sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 sn19 sn20
+ vdda vddd 0 vcoadc

.ic v(xdut.tp0)=0 v(xdut.tn0)=0
.option method=gear reltol=1e-3
