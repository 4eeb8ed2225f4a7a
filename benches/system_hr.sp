system_hr: high-resolution conversion from a settled start
.include ../spice/vcoadc.sp
.include ../spice/vco_core.sp
.include ../spice/flop_load.sp
.include ../spice/wireload.sp
.include logic_glue.sp

* The operating point is taken in HR with the logic in reset, so SETTLE holds
* both gates at the HR bias, and tap 0 of each ring is held low so that the
* rings and shifters start decided. MODE_A of the logic is left unloaded and
* the bench holds the bias generator in HR, because the logic resets to LP.
* The logic is the build with two-clock settle counts.
.param period = {1/5.12meg}
.param release = 50n
.param tstep1 = 1.45u
.param tstep2 = {tstep1 + 4*period}
.param vstep = 20m

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrst rst_n 0 pwl(0 0 {release} 0 {release+2n} {vddd})
vmode mode 0 {vddd}
vmodel mode_s 0 {vddd}
rmodel mode_s mode_l 1k

* IREF from a PMOS mirror on VDDA, its gate line decoupled to VDDA
xmref pref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmout iref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iref pref 0 0.5u
cpref pref vdda 1p

* microphone: -20 mV then +20 mV differential, once SETTLE has fallen
vmp vmp 0 pwl(0 0 {tstep1} 0 {tstep1+5n} {-vstep} {tstep2} {-vstep} {tstep2+5n} {vstep})
vmn vmn 0 pwl(0 0 {tstep1} 0 {tstep1+5n} {vstep} {tstep2} {vstep} {tstep2+5n} {-vstep})
cmicp vmp inp 1.5p
cmicn vmn inn 1.5p
cpadp inp 0 0.3p
cpadn inn 0 0.3p

* bench clock with 0.5 ns edges through a source impedance
vclk clk_s 0 pulse(0 {vddd} 100n 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_s clk 1k

xdut inp inn iref clk clkb settle_l mode_l hold_l
+ ph_p sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20
+ ph_n sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 sn19 sn20
+ vdda vddd 0 vcoadc

.ic v(xdut.tp0)=0 v(xdut.tn0)=0

.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/vcoadc_logic_settled.vvp"] delay=10p
xlogic
+ ph_p sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20
+ ph_n sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 sn19 sn20
+ clkb rst_n mode settle_l mode_a_unused hold_l valid code0 code1 code2 code3 code4 code5 code6 code7 code8 vddd vcoadc_digital

.option method=gear reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(vmp) v(vmn)
tran 1n 3.35u
wrdata hr.dat v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(vmp) v(vmn)
rusage all
.endc
.end
