rest: low-power rest frequency of both rings at zero input
.include ../spice/vcoadc.sp
.include ../spice/vco_core.sp
.include ../spice/shifter_load.sp
.include ../spice/vcoadc_analog.sp
.include ../spice/settled_gate.sp

* The rest state at zero input has each gate where its pseudo-resistor carries
* the follower's gate current. A shadow channel (bias, pseudo-resistor and
* follower, with the ring as a DC load as in the follower bench) finds that
* level, and a switch holds both gates at it through the operating point. Tap 0
* of each ring is held low there too, so every stage starts decided. Gates and
* rings are released at 1 ns. With the gates free, the operating point does not
* converge at some corners and starts the run from a wrong state.
* A second run holds SETTLE high, so the gates sit at the bias level as they
* do just after SETTLE falls.
* Each tap carries its two shifter inputs and wire in place of the shifters,
* which would triple the device count.
.param held = 0
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* IREF from a PMOS mirror on VDDA, its gate line decoupled to VDDA
xmref pref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmout iref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iref pref 0 0.5u
cpref pref vdda 1p

* shadow channel: the settled LP gate level, its IREF from the same mirror
xshadow pref pin vdda vddd 0 settled_gate

* both gates held at the shadow's level until 1 ns, in the first run only; the
* open switch leaks 1e-18 S, far below the follower's gate current
vpin pin_on 0 pwl(0 {1 - held} 1n {1 - held} 1.1n 0)
spinp inp pin pin_on 0 swpin
spinn inn pin pin_on 0 swpin
.model swpin sw vt=0.5 vh=0.1 ron=1k roff=1e18

* microphone at rest, with its pad capacitance
cmicp 0 inp 1.5p
cmicn 0 inn 1.5p
cpadp inp 0 0.3p
cpadn inn 0 0.3p

* logic levels through a source impedance, LP
vsettle settle_s 0 {held*vddd}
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

* The default gmin of 1e-12 S would carry more current than the follower's
* gate at slow, where the pseudo-resistor is nearly open, and the operating
* point with the extracted core did not converge there.
* The time step is held to 1 ns. Without the shifters' fast edges the step
* grows to about 5 ns, a large part of a stage delay, and the rings then read
* about 5 % slow at typ.
.option method=gear reltol=1e-3 gmin=1e-15
.control
set num_threads=1
save v(tp0) v(tn0) v(vrp) v(vrn)
tran 5n 5u 0 1n
meas tran vrp avg v(vrp) from=1u to=5u
meas tran vrn avg v(vrn) from=1u to=5u
let half_p = vrp / 2
let half_n = vrn / 2
meas tran tp_start when v(tp0)=half_p rise=2
meas tran tp_end when v(tp0)=half_p rise=7
meas tran tn_start when v(tn0)=half_n rise=2
meas tran tn_end when v(tn0)=half_n rise=7
let lp_rest_p_mhz = 5 / (tp_end - tp_start) / 1e6
let lp_rest_n_mhz = 5 / (tn_end - tn_start) / 1e6
echo "lp_rest_p_mhz = $&lp_rest_p_mhz"
echo "lp_rest_n_mhz = $&lp_rest_n_mhz"
echo "lp_vring_v = $&vrp"
alterparam held = 1
reset
tran 5n 5u 0 1n
meas tran vrp_held avg v(vrp) from=1u to=5u
let half_p = vrp_held / 2
meas tran tp_start when v(tp0)=half_p rise=2
meas tran tp_end when v(tp0)=half_p rise=3
let lp_release_mhz = 1 / (tp_end - tp_start) / 1e6
echo "lp_release_mhz = $&lp_release_mhz"
rusage all
.endc
.end
