mismatch: rest-frequency and tuning-gain mismatch of the follower and ring pair
.include ../spice/vcoadc.sp
.include ../spice/vco_core.sp
.include ../spice/shifter_load.sp
.include ../spice/vcoadc_analog.sp

* Two rings on one time grid pull each other into lock when their
* frequencies are close, and the offset then reads near zero. So no window
* times the two rings at one frequency: each mode runs twice, with a
* differential microphone step of either sign, which puts the rings about
* 20 % apart. The frequency at the bias level is the mean of the two runs and
* the gain is their difference over the measured gate step. The curvature of
* each ring's tuning curve adds nearly the same small term to both means, so
* it cancels in the offset. Each ring is timed over the whole periods that
* fit in its window, about six in HR and four in LP at typ.
.param hr = 1
.param pol = 1
.param vmic = 37.5m
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* IREF from a PMOS mirror on VDDA, its gate line decoupled to VDDA
xmref pref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmout iref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iref pref 0 0.5u
cpref pref vdda 1p

* mode and settle through a source impedance
vmode mode_s 0 {hr*vddd}
rmode mode_s mode_l 1k
* rings running: HOLD low through a source impedance
vhold hold_s 0 0
rhold hold_s hold_l 1k
vsettle settle_s 0 pwl(0 {hr*vddd} 50n {hr*vddd} 55n 0)
rsettle settle_s settle_l 1k

* microphones, each from its own source, stepped in opposite directions
* A shared membrane node behind a source resistance couples the two gates at
* the ring frequency and also pulls the rings into lock.
vmicp micp 0 pwl(0 0 70n 0 80n {pol*vmic})
vmicn micn 0 pwl(0 0 70n 0 80n {-pol*vmic})
cmicp micp gp 1.5p
cmicn micn gn 1.5p
cpadp gp 0 0.3p
cpadn gn 0 0.3p

* bias, gate holds, followers and rings, each tap loaded with its two shifter
* inputs and wire
xdut gp gn iref settle_l mode_l hold_l
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20
+ vrp vrn vdda vddd 0 vcoadc_analog

* rings start decided
.ic v(tp0)=0 v(tn0)=0

* At the default trtol the truncation error moves the ring frequencies by
* about 0.6 % and the HR offset by about 0.1 LSB.
.option method=gear reltol=1e-3 trtol=1
.control
set num_threads=1
save v(tp0) v(tn0) v(vrp) v(vrn) v(gp) v(gn)

* HR, microphone P up
tran 1n 320n
let tpa1 = -1
let tpa2 = -1
let tpal = -1
let tna1 = -1
let tna2 = -1
let tnal = -1
meas tran vrpa avg v(vrp) from=110n to=320n
meas tran vrna avg v(vrn) from=110n to=320n
let hpa = vrpa / 2
let hna = vrna / 2
meas tran tpa1 when v(tp0)=hpa rise=1 td=110n
meas tran tpa2 when v(tp0)=hpa rise=2 td=110n
meas tran tpal when v(tp0)=hpa rise=last td=110n
meas tran tna1 when v(tn0)=hna rise=1 td=110n
meas tran tna2 when v(tn0)=hna rise=2 td=110n
meas tran tnal when v(tn0)=hna rise=last td=110n
let oka = (tpa1 gt 0) * (tpa2 gt tpa1) * (tpal gt tpa2)
let oka = oka * (tna1 gt 0) * (tna2 gt tna1) * (tnal gt tna2)
if oka = 1
  let npa = floor((tpal - tpa1) / (tpa2 - tpa1) + 0.5)
  let nna = floor((tnal - tna1) / (tna2 - tna1) + 0.5)
  let oka = (npa ge 3) * (nna ge 3)
end
if oka = 1
  meas tran vgpa avg v(gp) from=tpa1 to=tpal
  meas tran vgna avg v(gn) from=tna1 to=tnal
  let fpa = npa / (tpal - tpa1)
  let fna = nna / (tnal - tna1)
end

* HR, microphone P down
alterparam pol = -1
reset
tran 1n 320n
let tpb1 = -1
let tpb2 = -1
let tpbl = -1
let tnb1 = -1
let tnb2 = -1
let tnbl = -1
meas tran vrpb avg v(vrp) from=110n to=320n
meas tran vrnb avg v(vrn) from=110n to=320n
let hpb = vrpb / 2
let hnb = vrnb / 2
meas tran tpb1 when v(tp0)=hpb rise=1 td=110n
meas tran tpb2 when v(tp0)=hpb rise=2 td=110n
meas tran tpbl when v(tp0)=hpb rise=last td=110n
meas tran tnb1 when v(tn0)=hnb rise=1 td=110n
meas tran tnb2 when v(tn0)=hnb rise=2 td=110n
meas tran tnbl when v(tn0)=hnb rise=last td=110n
let okb = (tpb1 gt 0) * (tpb2 gt tpb1) * (tpbl gt tpb2)
let okb = okb * (tnb1 gt 0) * (tnb2 gt tnb1) * (tnbl gt tnb2)
if okb = 1
  let npb = floor((tpbl - tpb1) / (tpb2 - tpb1) + 0.5)
  let nnb = floor((tnbl - tnb1) / (tnb2 - tnb1) + 0.5)
  let okb = (npb ge 3) * (nnb ge 3)
end
if okb = 1
  meas tran vgpb avg v(gp) from=tpb1 to=tpbl
  meas tran vgnb avg v(gn) from=tnb1 to=tnbl
  let fpb = npb / (tpbl - tpb1)
  let fnb = nnb / (tnbl - tnb1)
end

* LP, microphone P up
alterparam hr = 0
alterparam pol = 1
alterparam vmic = 12.5m
reset
tran 1n 2.4u
let tpc1 = -1
let tpc2 = -1
let tpcl = -1
let tnc1 = -1
let tnc2 = -1
let tncl = -1
meas tran vrpc avg v(vrp) from=150n to=2.4u
meas tran vrnc avg v(vrn) from=150n to=2.4u
let hpc = vrpc / 2
let hnc = vrnc / 2
meas tran tpc1 when v(tp0)=hpc rise=1 td=150n
meas tran tpc2 when v(tp0)=hpc rise=2 td=150n
meas tran tpcl when v(tp0)=hpc rise=last td=150n
meas tran tnc1 when v(tn0)=hnc rise=1 td=150n
meas tran tnc2 when v(tn0)=hnc rise=2 td=150n
meas tran tncl when v(tn0)=hnc rise=last td=150n
let okc = (tpc1 gt 0) * (tpc2 gt tpc1) * (tpcl gt tpc2)
let okc = okc * (tnc1 gt 0) * (tnc2 gt tnc1) * (tncl gt tnc2)
if okc = 1
  let npc = floor((tpcl - tpc1) / (tpc2 - tpc1) + 0.5)
  let nnc = floor((tncl - tnc1) / (tnc2 - tnc1) + 0.5)
  let okc = (npc ge 2) * (nnc ge 2)
end
if okc = 1
  meas tran vgpc avg v(gp) from=tpc1 to=tpcl
  meas tran vgnc avg v(gn) from=tnc1 to=tncl
  let fpc = npc / (tpcl - tpc1)
  let fnc = nnc / (tncl - tnc1)
end

* LP, microphone P down
alterparam pol = -1
reset
tran 1n 2.4u
let tpd1 = -1
let tpd2 = -1
let tpdl = -1
let tnd1 = -1
let tnd2 = -1
let tndl = -1
meas tran vrpd avg v(vrp) from=150n to=2.4u
meas tran vrnd avg v(vrn) from=150n to=2.4u
let hpd = vrpd / 2
let hnd = vrnd / 2
meas tran tpd1 when v(tp0)=hpd rise=1 td=150n
meas tran tpd2 when v(tp0)=hpd rise=2 td=150n
meas tran tpdl when v(tp0)=hpd rise=last td=150n
meas tran tnd1 when v(tn0)=hnd rise=1 td=150n
meas tran tnd2 when v(tn0)=hnd rise=2 td=150n
meas tran tndl when v(tn0)=hnd rise=last td=150n
let okd = (tpd1 gt 0) * (tpd2 gt tpd1) * (tpdl gt tpd2)
let okd = okd * (tnd1 gt 0) * (tnd2 gt tnd1) * (tndl gt tnd2)
if okd = 1
  let npd = floor((tpdl - tpd1) / (tpd2 - tpd1) + 0.5)
  let nnd = floor((tndl - tnd1) / (tnd2 - tnd1) + 0.5)
  let okd = (npd ge 2) * (nnd ge 2)
end
if okd = 1
  meas tran vgpd avg v(gp) from=tpd1 to=tpdl
  meas tran vgnd avg v(gn) from=tnd1 to=tndl
  let fpd = npd / (tpdl - tpd1)
  let fnd = nnd / (tndl - tnd1)
end

* Each run keeps its figures in its own plot. A run that found no edge, or
* left no plot, leaves its flag unread here. A mode is printed only if both
* gates moved and the rings stayed at least 5 % apart in every window.
let hr_ok = 0
let hr_ok = tran1.oka * tran2.okb
if hr_ok = 1
  let fpa = tran1.fpa
  let fna = tran1.fna
  let fpb = tran2.fpb
  let fnb = tran2.fnb
  let vgpa = tran1.vgpa
  let vgna = tran1.vgna
  let vgpb = tran2.vgpb
  let vgnb = tran2.vgnb
  let hr_split_a_pct = (fpa - fna) / (fpa + fna) * 200
  let hr_split_b_pct = (fnb - fpb) / (fnb + fpb) * 200
  let hr_gate_step_p_mv = (vgpa - vgpb) / 2 * 1e3
  let hr_gate_step_n_mv = (vgnb - vgna) / 2 * 1e3
  let hr_ok = (hr_split_a_pct gt 5) * (hr_split_b_pct gt 5)
  let hr_ok = hr_ok * (hr_gate_step_p_mv gt 5) * (hr_gate_step_n_mv gt 5)
end
if hr_ok = 1
  let hr_rest_p_mhz = (fpa + fpb) / 2e6
  let hr_rest_n_mhz = (fna + fnb) / 2e6
  let hr_gain_p_mhz_per_v = (fpa - fpb) / (vgpa - vgpb) / 1e6
  let hr_gain_n_mhz_per_v = (fnb - fna) / (vgnb - vgna) / 1e6
  let hr_gate_p_v = (vgpa + vgpb) / 2
  let hr_gate_n_v = (vgna + vgnb) / 2
  let hr_gain_mean = (hr_gain_p_mhz_per_v + hr_gain_n_mhz_per_v) / 2
  let hr_gain_mismatch_pct = (hr_gain_p_mhz_per_v - hr_gain_n_mhz_per_v) / hr_gain_mean * 100
  let hr_rest_offset_lsb = (hr_rest_p_mhz - hr_rest_n_mhz) * 1e6 / (5.12e6 / 42)
  echo "hr_rest_p_mhz = $&hr_rest_p_mhz"
  echo "hr_rest_n_mhz = $&hr_rest_n_mhz"
  echo "hr_gate_p_v = $&hr_gate_p_v"
  echo "hr_gate_n_v = $&hr_gate_n_v"
  echo "hr_gate_step_p_mv = $&hr_gate_step_p_mv"
  echo "hr_gate_step_n_mv = $&hr_gate_step_n_mv"
  echo "hr_split_a_pct = $&hr_split_a_pct"
  echo "hr_split_b_pct = $&hr_split_b_pct"
  echo "hr_gain_p_mhz_per_v = $&hr_gain_p_mhz_per_v"
  echo "hr_gain_n_mhz_per_v = $&hr_gain_n_mhz_per_v"
  echo "hr_rest_offset_lsb = $&hr_rest_offset_lsb"
  echo "hr_gain_mismatch_pct = $&hr_gain_mismatch_pct"
else
  echo "mismatch: an HR run lost an edge, a gate step or the ring split, so no HR figure is printed"
end

let lp_ok = 0
let lp_ok = tran3.okc * tran4.okd
if lp_ok = 1
  let fpc = tran3.fpc
  let fnc = tran3.fnc
  let fpd = tran4.fpd
  let fnd = tran4.fnd
  let vgpc = tran3.vgpc
  let vgnc = tran3.vgnc
  let vgpd = tran4.vgpd
  let vgnd = tran4.vgnd
  let lp_split_c_pct = (fpc - fnc) / (fpc + fnc) * 200
  let lp_split_d_pct = (fnd - fpd) / (fnd + fpd) * 200
  let lp_gate_step_p_mv = (vgpc - vgpd) / 2 * 1e3
  let lp_gate_step_n_mv = (vgnd - vgnc) / 2 * 1e3
  let lp_ok = (lp_split_c_pct gt 5) * (lp_split_d_pct gt 5)
  let lp_ok = lp_ok * (lp_gate_step_p_mv gt 2) * (lp_gate_step_n_mv gt 2)
end
if lp_ok = 1
  let lp_rest_p_mhz = (fpc + fpd) / 2e6
  let lp_rest_n_mhz = (fnc + fnd) / 2e6
  let lp_gain_p_mhz_per_v = (fpc - fpd) / (vgpc - vgpd) / 1e6
  let lp_gain_n_mhz_per_v = (fnd - fnc) / (vgnd - vgnc) / 1e6
  let lp_rest_offset_lsb = (lp_rest_p_mhz - lp_rest_n_mhz) * 1e6 / (1.28e6 / 42)
  echo "lp_rest_p_mhz = $&lp_rest_p_mhz"
  echo "lp_rest_n_mhz = $&lp_rest_n_mhz"
  echo "lp_gate_step_p_mv = $&lp_gate_step_p_mv"
  echo "lp_gate_step_n_mv = $&lp_gate_step_n_mv"
  echo "lp_split_c_pct = $&lp_split_c_pct"
  echo "lp_split_d_pct = $&lp_split_d_pct"
  echo "lp_gain_p_mhz_per_v = $&lp_gain_p_mhz_per_v"
  echo "lp_gain_n_mhz_per_v = $&lp_gain_n_mhz_per_v"
  echo "lp_rest_offset_lsb = $&lp_rest_offset_lsb"
else
  echo "mismatch: an LP run lost an edge, a gate step or the ring split, so no LP figure is printed"
end
rusage all
.endc
.end
