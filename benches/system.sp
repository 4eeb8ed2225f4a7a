system: low-power conversion from the supply ramp
.include ../spice/vcoadc.sp
.include ../spice/vco_core.sp
.include ../spice/wireload.sp
.include logic_glue.sp

.param period = {1/1.28meg}
.param release = 4u
* first valid code expected near 22 us; each level holds 7 clocks
.param tstep1 = 24.7u
.param tstep2 = {tstep1 + 7*period}
.param vstep = 5m

* supplies from a 2 us ramp, reset released 2 us after it
vdda vdda 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 2u {vddd})
vrst rst_n 0 pwl(0 0 {release} 0 {release+2n} {vddd})
vmode mode 0 0

* IREF from a PMOS mirror on VDDA, its gate line decoupled to VDDA
xmref pref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmout iref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iref pref 0 0.5u
cpref pref vdda 1p

* microphone: -10 mV then +10 mV differential, applied after VALID
vmp vmp 0 pwl(0 0 {tstep1} 0 {tstep1+20n} {-vstep} {tstep2} {-vstep} {tstep2+20n} {vstep})
vmn vmn 0 pwl(0 0 {tstep1} 0 {tstep1+20n} {vstep} {tstep2} {vstep} {tstep2+20n} {-vstep})
cmicp vmp inp 1.5p
cmicn vmn inn 1.5p
cpadp inp 0 0.3p
cpadn inn 0 0.3p

* bench clock with 1 ns edges through a source impedance
vclk clk_s 0 pulse(0 {vddd} {period/2} 1n 1n {period/2-1n} {period})
rclk clk_s clk 1k

xdut inp inn iref clk settle_l mode_l
+ qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10 qp11 qp12 qp13 qp14 qp15 qp16 qp17 qp18 qp19 qp20 qp21 qp22 qp23 qp24
+ qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 qn12 qn13 qn14 qn15 qn16 qn17 qn18 qn19 qn20 qn21 qn22 qn23 qn24
+ php phn vdda vddd 0 vcoadc

.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/vcoadc_logic.vvp"]
xlogic
+ qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10 qp11 qp12 qp13 qp14 qp15 qp16 qp17 qp18 qp19 qp20 qp21 qp22 qp23 qp24
+ qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 qn12 qn13 qn14 qn15 qn16 qn17 qn18 qn19 qn20 qn21 qn22 qn23 qn24
+ clk rst_n mode settle_l mode_l valid code0 code1 code2 code3 code4 code5 code6 code7 vddd vcoadc_digital

.option method=gear reltol=1e-3 itl4=100
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(vmp) v(vmn) v(vdda)
tran 5n 35.7u
wrdata lp.dat v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(vmp) v(vmn) v(vdda)
rusage totiter
.endc
.end
