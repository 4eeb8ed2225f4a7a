rest: low-power rest frequency of both rings at zero input
.include ../spice/vcoadc.sp
.include ../spice/vco_core.sp
.include ../spice/flop_load.sp
.include ../spice/wireload.sp
.include ../spice/settled_gate.sp

* The rest state at zero input has each gate where its pseudo-resistor carries
* the follower's gate current. A shadow channel (bias, pseudo-resistor and
* follower, with the ring as a DC load as in the follower bench) finds that
* level, and a switch holds both gates at it through the operating point. Tap 0
* of each ring is held low there too, so every stage and every shifter starts
* decided. Gates and rings are released at 1 ns. With the gates free, the
* operating point does not converge at some corners and starts the run from a
* wrong state.
* A second run holds SETTLE high, so the gates sit at the bias level as they
* do just after SETTLE falls.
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

* logic levels through a source impedance, LP, clock parked
vsettle settle_s 0 {held*vddd}
rsettle settle_s settle_l 1k
vmode mode_s 0 0
rmode mode_s mode_l 1k
vclk clk_s 0 0
rclk clk_s clk 1k

xdut inp inn iref clk clkb settle_l mode_l
+ ph_p sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20
+ ph_n sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 sn19 sn20
+ vdda vddd 0 vcoadc

.ic v(xdut.tp0)=0 v(xdut.tn0)=0

* The default gmin of 1e-12 S would carry more current than the follower's
* gate at slow, where the pseudo-resistor is nearly open, and the operating
* point with the extracted core did not converge there.
.option method=gear reltol=1e-3 gmin=1e-15
.control
set num_threads=1
save v(xdut.tp0) v(xdut.tn0) v(xdut.vrp) v(xdut.vrn)
tran 5n 5u
meas tran vrp avg v(xdut.vrp) from=1u to=5u
meas tran vrn avg v(xdut.vrn) from=1u to=5u
let half_p = vrp / 2
let half_n = vrn / 2
meas tran tp_start when v(xdut.tp0)=half_p rise=2
meas tran tp_end when v(xdut.tp0)=half_p rise=7
meas tran tn_start when v(xdut.tn0)=half_n rise=2
meas tran tn_end when v(xdut.tn0)=half_n rise=7
let lp_rest_p_mhz = 5 / (tp_end - tp_start) / 1e6
let lp_rest_n_mhz = 5 / (tn_end - tn_start) / 1e6
echo "lp_rest_p_mhz = $&lp_rest_p_mhz"
echo "lp_rest_n_mhz = $&lp_rest_n_mhz"
echo "lp_vring_v = $&vrp"
alterparam held = 1
reset
tran 5n 5u
meas tran vrp_held avg v(xdut.vrp) from=1u to=5u
let half_p = vrp_held / 2
meas tran tp_start when v(xdut.tp0)=half_p rise=2
meas tran tp_end when v(xdut.tp0)=half_p rise=3
let lp_release_mhz = 1 / (tp_end - tp_start) / 1e6
echo "lp_release_mhz = $&lp_release_mhz"
.endc
.end
