modechange: low-power to high-resolution change, from a settled LP start
.include ../spice/vcoadc.sp
.include ../spice/vco_core.sp
.include ../spice/flop_load.sp
.include ../spice/wireload.sp
.include logic_glue.sp

* The operating point is taken in LP with the logic in reset, so SETTLE holds
* both gates at the LP bias, and tap 0 of each ring is held low so that the
* rings and shifters start decided. The clock gives one LP pulse and runs at
* the HR rate from 0.5 us, after MODE has risen. MODE_A of
* the logic drives the bias generator, so its LP to HR step, the 16 HR clocks
* of SETTLE and VALID after them are all in the run. Because SETTLE is still
* high from reset when MODE_A rises, the sequence from that edge on is the one
* a change in operation makes.
.param period_lp = {1/1.28meg}
.param period = {1/5.12meg}
.param release = 50n
.param change = 0.45u
.param clock_hr = 0.5u

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrst rst_n 0 pwl(0 0 {release} 0 {release+2n} {vddd})
vmode mode 0 pwl(0 0 {change} 0 {change+2n} {vddd})

* IREF from a PMOS mirror on VDDA, its gate line decoupled to VDDA
xmref pref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmout iref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iref pref 0 0.5u
cpref pref vdda 1p

* microphone: a 1 kHz tone of 128 mV peak differential, the top of the HR
* amplitude sweep at typ, at its crest when SETTLE falls (about 4.31 us), so
* the gates are released at the tone's peak
.param tone_amplitude = 64m
.param crest = 4.31u
.param tone_phase = {90 - 360*1k*crest}
vmp vmp 0 sin(0 {tone_amplitude} 1k 0 0 {tone_phase})
vmn vmn 0 sin(0 {-tone_amplitude} 1k 0 0 {tone_phase})
cmicp vmp inp 1.5p
cmicn vmn inn 1.5p
cpadp inp 0 0.3p
cpadn inn 0 0.3p

* bench clock: one LP pulse, then HR from 0.5 us, with 0.5 ns edges through a
* source impedance
vclk_lp clk_lp 0 pulse(0 {vddd} 0.1u 0.5n 0.5n 0.3u {period_lp} 1)
vclk_hr clk_s clk_lp pulse(0 {vddd} {clock_hr} 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_s clk 1k

xdut inp inn iref clk clkb settle_l mode_l hold_l
+ ph_p sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20
+ ph_n sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 sn19 sn20
+ vdda vddd 0 vcoadc
.ic v(xdut.tp0)=0 v(xdut.tn0)=0

.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/vcoadc_logic.vvp"] delay=10p
xlogic
+ ph_p sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20
+ ph_n sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 sn19 sn20
+ clkb rst_n mode settle_l mode_l hold_l valid code0 code1 code2 code3 code4 code5 code6 code7 code8 vddd vcoadc_digital

.option method=gear reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(mode) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(vmp) v(vmn)
tran 1n 5.7u
wrdata modechange.dat v(clk) v(mode) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(vmp) v(vmn)
rusage all
.endc
.end
