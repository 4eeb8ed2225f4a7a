agree: low-power conversion of one DC input from a settled start
* vcoadc.agree fills the corner's models and cells, the input and the project root.
.include {header}
.include {netlist}
.include {root}/spice/vcoadc.sp
.include {root}/spice/flop_load.sp
.include {root}/spice/wireload.sp
.include {root}/benches/logic_glue.sp

* The operating point is taken in LP with the logic in reset, so SETTLE holds
* both gates at the LP bias, and tap 0 of each ring is held low so that the
* rings and shifters start decided. The logic is the build with two-clock
* settle counts, so VALID rises on the eighth clock edge after reset release
* (5.86 us). The input is applied about one clock later, because the
* microphone capacitance blocks DC.
.param period = {1/1.28meg}
.param release = 50n
.param tstep = {tstep}
.param vin = {vin}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrst rst_n 0 pwl(0 0 {release} 0 {release+2n} {vddd})
vmode mode 0 0

* IREF from a PMOS mirror on VDDA, its gate line decoupled to VDDA
xmref pref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmout iref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iref pref 0 0.5u
cpref pref vdda 1p

* microphone: half the differential input on each backplate
vmp vmp 0 pwl(0 0 {tstep} 0 {tstep+20n} {vin/2})
vmn vmn 0 pwl(0 0 {tstep} 0 {tstep+20n} {-vin/2})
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

.ic v(xdut.tp0)=0 v(xdut.tn0)=0

.model logic d_cosim simulation="ivlng" sim_args=["{root}/build/logic/vcoadc_logic_settled.vvp"] delay=10p
xlogic
+ ph_p sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20
+ ph_n sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 sn19 sn20
+ clkb rst_n mode settle_l mode_l hold_l valid code0 code1 code2 code3 code4 code5 code6 code7 code8 vddd vcoadc_digital

* ngspice lowers trtol to 1 in a deck with XSPICE devices unless xtrtol is
* set. We set 3, which keeps the LP ring frequency within 0.1% of trtol 1 and
* takes 38% fewer time points.
.option method=gear reltol=1e-3
.control
set num_threads=1
set xtrtol=3
set wr_singlescale
set wr_vecnames
save v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(vmp) v(vmn)
tran 5n {tstop}
wrdata agree.dat v(clk) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(vmp) v(vmn)
rusage all
.endc
.end
