powerup: edges in each ring after a power-up from the supply ramp, LP
.include ../spice/vcoadc.sp
.include ../spice/vco_core.sp
.include ../spice/shifter_load.sp
.include ../spice/vcoadc_analog.sp

* The converter's analog transistors start from the supply ramp with no initial
* condition, as a chip does. The bench drives SETTLE_L, HOLD_L and MODE_L as
* the logic does: SETTLE and HOLD follow VDDD through reset, which is released
* at the end of the 1 us ramp; HOLD falls 14 clocks later (two of the reset
* synchroniser, 12 of the settle count), at 11.94 us, and SETTLE 4 clocks
* after it, at 15.06 us. The taps are written from 16 to 19 us.
.param period = {1/1.28meg}
.param ramp = 1u
.param thold = {ramp + 14*period}
.param tsettle = {ramp + 18*period}

* supplies from a 1 us ramp
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vddd})

* IREF from a PMOS mirror on VDDA, its gate line decoupled to VDDA
xmref pref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmout iref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iref pref 0 0.5u
cpref pref vdda 1p

* SETTLE, HOLD and MODE as the logic drives them, through a source impedance
vsettle settle_s 0 pwl(0 0 {ramp} {vddd} {tsettle} {vddd} {tsettle+1n} 0)
rsettle settle_s settle_l 1k
vhold hold_s 0 pwl(0 0 {ramp} {vddd} {thold} {vddd} {thold+1n} 0)
rhold hold_s hold_l 1k
vmode mode_s 0 0
rmode mode_s mode_l 1k

* microphone at rest, each side from its own source
vmp vmp 0 0
vmn vmn 0 0
cmicp vmp inp 1.5p
cmicn vmn inn 1.5p
cpadp inp 0 0.3p
cpadn inn 0 0.3p

* bias, gate holds, followers and rings, each tap loaded with its two shifter
* inputs and wire
xdut inp inn iref settle_l mode_l hold_l
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20
+ vrp vrn vdda vddd 0 vcoadc_analog

.option method=gear reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tp8) v(tp9) v(tp10) v(tp11) v(tp12) v(tp13) v(tp14) v(tp15) v(tp16) v(tp17) v(tp18) v(tp19) v(tp20) v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7) v(tn8) v(tn9) v(tn10) v(tn11) v(tn12) v(tn13) v(tn14) v(tn15) v(tn16) v(tn17) v(tn18) v(tn19) v(tn20) v(vrp) v(vrn)
tran 5n 19u 16u
wrdata powerup.dat v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tp8) v(tp9) v(tp10) v(tp11) v(tp12) v(tp13) v(tp14) v(tp15) v(tp16) v(tp17) v(tp18) v(tp19) v(tp20) v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7) v(tn8) v(tn9) v(tn10) v(tn11) v(tn12) v(tn13) v(tn14) v(tn15) v(tn16) v(tn17) v(tn18) v(tn19) v(tn20) v(vrp) v(vrn)
rusage all
.endc
.end
