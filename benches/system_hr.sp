system_hr: high-resolution conversion from a settled start
.include ../spice/vcoadc.sp
.include ../spice/vco_core.sp
.include ../spice/wireload.sp
.include logic_glue.sp

* The operating point is taken in HR with the logic in reset, so SETTLE holds
* both gates at the HR bias and the rings start from their balanced point by
* themselves. MODE_A of the logic is left unloaded, and the bench holds the
* bias generator in HR. The logic is the build with a two-clock settle count.
.param period = {1/5.12meg}
.param release = 50n
* first valid code expected near 2.3 us; each level holds 8 clocks
.param tstep1 = 2.45u
.param tstep2 = {tstep1 + 8*period}
.param vstep = 10m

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

* microphone: -20 mV then +20 mV differential
vmp vmp 0 pwl(0 0 {tstep1} 0 {tstep1+5n} {-vstep} {tstep2} {-vstep} {tstep2+5n} {vstep})
vmn vmn 0 pwl(0 0 {tstep1} 0 {tstep1+5n} {vstep} {tstep2} {vstep} {tstep2+5n} {-vstep})
cmicp vmp inp 1.5p
cmicn vmn inn 1.5p
cpadp inp 0 0.3p
cpadn inn 0 0.3p

* bench clock with 0.5 ns edges through a source impedance
vclk clk_s 0 pulse(0 {vddd} 100n 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_s clk 1k

xdut inp inn iref clk settle_l mode_l
+ qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10 qp11 qp12 qp13 qp14 qp15 qp16 qp17 qp18 qp19 qp20 qp21 qp22 qp23 qp24
+ qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 qn12 qn13 qn14 qn15 qn16 qn17 qn18 qn19 qn20 qn21 qn22 qn23 qn24
+ php phn vdda vddd 0 vcoadc

.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/vcoadc_logic_settled.vvp"]
xlogic
+ qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10 qp11 qp12 qp13 qp14 qp15 qp16 qp17 qp18 qp19 qp20 qp21 qp22 qp23 qp24
+ qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 qn12 qn13 qn14 qn15 qn16 qn17 qn18 qn19 qn20 qn21 qn22 qn23 qn24
+ clk rst_n mode settle_l mode_a_unused valid code0 code1 code2 code3 code4 code5 code6 code7 vddd vcoadc_digital

.option method=gear reltol=1e-3 itl4=100
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(vmp) v(vmn)
tran 1n 4.1u
wrdata hr.dat v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(vmp) v(vmn)
rusage totiter
.endc
.end
