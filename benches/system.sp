system: low-power conversion from the supply ramp
.include ../spice/vcoadc.sp
.include ../spice/vco_core.sp
.include ../spice/flop_load.sp
.include ../spice/wireload.sp
.include logic_glue.sp

* Reset is released 2 us after the 1 us supply ramp. SETTLE then holds the
* gates at the bias for 16 clocks and VALID follows 4 clocks later, near
* 20 us. The first level is applied once SETTLE has fallen, which the released
* gates carry as they would after VALID, so both levels fit in the window.
.param period = {1/1.28meg}
.param release = 3u
.param tstep1 = 17.4u
.param tstep2 = 21.0u
.param vstep = 10m

* supplies from a 1 us ramp, reset released 2 us after it
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
vrst rst_n 0 pwl(0 0 {release} 0 {release+2n} {vddd})
vmode mode 0 0

* IREF from a PMOS mirror on VDDA, its gate line decoupled to VDDA
xmref pref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmout iref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iref pref 0 0.5u
cpref pref vdda 1p

* microphone: -10 mV then +10 mV differential
vmp vmp 0 pwl(0 0 {tstep1} 0 {tstep1+20n} {-vstep} {tstep2} {-vstep} {tstep2+20n} {vstep})
vmn vmn 0 pwl(0 0 {tstep1} 0 {tstep1+20n} {vstep} {tstep2} {vstep} {tstep2+20n} {-vstep})
cmicp vmp inp 1.5p
cmicn vmn inn 1.5p
cpadp inp 0 0.3p
cpadn inn 0 0.3p

* bench clock with 1 ns edges through a source impedance
vclk clk_s 0 pulse(0 {vddd} {period/2} 1n 1n {period/2-1n} {period})
rclk clk_s clk 1k

xdut inp inn iref clk clkb settle_l mode_l hold_l
+ ph_p sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20
+ ph_n sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 sn19 sn20
+ vdda vddd 0 vcoadc

.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/vcoadc_logic.vvp"] delay=10p
xlogic
+ ph_p sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20
+ ph_n sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 sn19 sn20
+ clkb rst_n mode settle_l mode_l hold_l valid code0 code1 code2 code3 code4 code5 code6 code7 code8 vddd vcoadc_digital

* ngspice lowers trtol to 1 in a deck with XSPICE devices unless xtrtol is
* set. We set 3 for this LP run, which moves the ring frequency by 0.08% and
* takes about 39% fewer time points.
.option method=gear reltol=1e-3
.control
set num_threads=1
set xtrtol=3
set wr_singlescale
set wr_vecnames
save v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(vmp) v(vmn) v(vdda)
tran 5n 25.6u
wrdata lp.dat v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(vmp) v(vmn) v(vdda)
rusage all
.endc
.end
