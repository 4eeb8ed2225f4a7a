agree: low-power ring phases at one DC input, taps loaded by the shifter inputs
* vcoadc.agree fills the corner's models and cells, the input and the project root.
.include {header}
.include {netlist}
.include {root}/spice/vcoadc.sp
.include {root}/spice/shifter_load.sp
.include {root}/spice/vcoadc_analog.sp

* The bench drives SETTLE as the logic's build with two-clock settle counts
* does: high through the operating point and falling on the fourth rising
* clock edge, with the input applied about five clocks later, because the
* microphone capacitance blocks DC. The phases are counted at the bench
* clock's rising edges, which no transistor here sees, so the clock itself is
* left out.
.param period = {1/1.28meg}
.param settle_fall = {3.5*period}
.param tstep = {tstep}
.param vin = {vin}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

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

* logic levels through a source impedance: LP, SETTLE as above
vsettle settle_s 0 pwl(0 {vddd} {settle_fall} {vddd} {settle_fall+1n} 0)
rsettle settle_s settle_l 1k
vmode mode_s 0 0
rmode mode_s mode_l 1k
* rings running: HOLD low through a source impedance
vhold hold_s 0 0
rhold hold_s hold_l 1k

xdut inp inn iref settle_l mode_l hold_l
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20
+ vrp vrn vdda vddd 0 vcoadc_analog

.ic v(tp0)=0 v(tn0)=0

* The 2 ns print step is also the largest time step, as in the model's LP
* tuning runs. With 5 ns the ring frequencies came out up to 3% low.
.option method=gear reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tp8) v(tp9) v(tp10) v(tp11) v(tp12) v(tp13) v(tp14) v(tp15) v(tp16) v(tp17) v(tp18) v(tp19) v(tp20) v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7) v(tn8) v(tn9) v(tn10) v(tn11) v(tn12) v(tn13) v(tn14) v(tn15) v(tn16) v(tn17) v(tn18) v(tn19) v(tn20) v(vrp) v(vrn) v(vmp) v(vmn)
tran 2n {tstop}
wrdata agree.dat v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tp8) v(tp9) v(tp10) v(tp11) v(tp12) v(tp13) v(tp14) v(tp15) v(tp16) v(tp17) v(tp18) v(tp19) v(tp20) v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7) v(tn8) v(tn9) v(tn10) v(tn11) v(tn12) v(tn13) v(tn14) v(tn15) v(tn16) v(tn17) v(tn18) v(tn19) v(tn20) v(vrp) v(vrn) v(vmp) v(vmn)
rusage all
.endc
.end
