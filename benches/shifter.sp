shifter: tap-to-VDDD level shifter on a running ring at the LP and HR levels

* mode and start state, changed by alterparam between runs
.param mode_hr=1 start_high=0
.param t_release=100n
.csparam t_release={t_release}
.csparam t_settled={t_release+20n}

* The bias and the ring settle in the operating point with one tap held low,
* so every stage is decided there. The shifters' VDDD ramps from zero, so they
* start from a real power-up, and the ring starts when the hold is released.
vdda vdda 0 {vdd}
vddd_bias vddd_bias 0 {vddd}
vddd vddd 0 pwl(0 0 50n {vddd})
vddd_dut vddd_dut 0 pwl(0 0 50n {vddd})

* IREF from a PMOS mirror on VDDA
xmref pref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmout iref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iref pref 0 0.5u
cpref pref vdda 1p

* ring supply from the bias generator and a follower, as the rings get it
vmode mode_s 0 {mode_hr*vddd}
rmode mode_s mode 1k
xbias iref mode gate prbias vdda vddd_bias 0 vcasc bypass_b biasgen
xcas vdda drain vcasc bypass_b cascode
xfol drain gate vring 0 follower
xring t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 vring 0 0 ring

* tap wires
cw0 t0 0 10f
cw1 t1 0 10f
cw2 t2 0 10f
cw3 t3 0 10f
cw4 t4 0 10f
cw5 t5 0 10f
cw6 t6 0 10f
cw7 t7 0 10f
cw8 t8 0 10f
cw9 t9 0 10f
cw10 t10 0 10f
cw11 t11 0 10f
cw12 t12 0 10f
cw13 t13 0 10f
cw14 t14 0 10f
cw15 t15 0 10f
cw16 t16 0 10f
cw17 t17 0 10f
cw18 t18 0 10f
cw19 t19 0 10f
cw20 t20 0 10f

* one shifter a tap, as in the converter, shifter 10 under test on its own supply
xs0 t0 t1 o0 vddd 0 lvlshift
xs1 t1 t2 o1 vddd 0 lvlshift
xs2 t2 t3 o2 vddd 0 lvlshift
xs3 t3 t4 o3 vddd 0 lvlshift
xs4 t4 t5 o4 vddd 0 lvlshift
xs5 t5 t6 o5 vddd 0 lvlshift
xs6 t6 t7 o6 vddd 0 lvlshift
xs7 t7 t8 o7 vddd 0 lvlshift
xs8 t8 t9 o8 vddd 0 lvlshift
xs9 t9 t10 o9 vddd 0 lvlshift
xs10 t10 t11 out vddd_dut 0 lvlshift
xs11 t11 t12 o11 vddd 0 lvlshift
xs12 t12 t13 o12 vddd 0 lvlshift
xs13 t13 t14 o13 vddd 0 lvlshift
xs14 t14 t15 o14 vddd 0 lvlshift
xs15 t15 t16 o15 vddd 0 lvlshift
xs16 t16 t17 o16 vddd 0 lvlshift
xs17 t17 t18 o17 vddd 0 lvlshift
xs18 t18 t19 o18 vddd 0 lvlshift
xs19 t19 t20 o19 vddd 0 lvlshift
xs20 t20 t0 o20 vddd 0 lvlshift

* Each output carries a kit flip-flop's D pin (1.55 fF in the typical Liberty
* file of sg13g2_dfrbp_1) and 5 fF of wire.
.param cload=6.55f
co0 o0 0 {cload}
co1 o1 0 {cload}
co2 o2 0 {cload}
co3 o3 0 {cload}
co4 o4 0 {cload}
co5 o5 0 {cload}
co6 o6 0 {cload}
co7 o7 0 {cload}
co8 o8 0 {cload}
co9 o9 0 {cload}
cout out 0 {cload}
co11 o11 0 {cload}
co12 o12 0 {cload}
co13 o13 0 {cload}
co14 o14 0 {cload}
co15 o15 0 {cload}
co16 o16 0 {cload}
co17 o17 0 {cload}
co18 o18 0 {cload}
co19 o19 0 {cload}
co20 o20 0 {cload}

* tap hold, released with a real edge
* Holding tap 9 low starts tap 10 high and tap 11 low, so OUT starts high.
* Holding tap 10 low starts it low.
vhold_high hold_high 0 pwl(0 {start_high*vdd} {t_release} {start_high*vdd} {t_release+5n} 0)
vhold_low hold_low 0 pwl(0 {(1-start_high)*vdd} {t_release} {(1-start_high)*vdd} {t_release+5n} 0)
xhold_high t9 hold_high 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhold_low t10 hold_low 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.option method=gear reltol=1e-3
.control
set num_threads=1
save v(t10) v(t11) v(out) v(vring) v(vddd) i(vddd_dut)

* HR swing, second tap period after release
tran 0.5n 350n
meas tran hr_vring_v avg v(vring) from=$&t_release to=350n
let th_tap = hr_vring_v/2
let th_out = vecmax(v(vddd))/2
meas tran hr_tap_rise when v(t10)=$&th_tap rise=2 td=$&t_release
meas tran hr_tap_next when v(t10)=$&th_tap rise=3 td=$&t_release
meas tran hr_tap_fall when v(t10)=$&th_tap fall=1 td=$&hr_tap_rise
meas tran hr_out_rise when v(out)=$&th_out rise=1 td=$&hr_tap_rise
meas tran hr_out_fall when v(out)=$&th_out fall=1 td=$&hr_tap_fall
let hr_tap_mhz = 1e-6/(hr_tap_next - hr_tap_rise)
let hr_rise_ns = (hr_out_rise - hr_tap_rise)*1e9
let hr_fall_ns = (hr_out_fall - hr_tap_fall)*1e9
let hr_skew_ns = hr_rise_ns - hr_fall_ns
echo "hr_vring_v = $&hr_vring_v"
echo "hr_tap_mhz = $&hr_tap_mhz"
echo "hr_rise_ns = $&hr_rise_ns"
echo "hr_fall_ns = $&hr_fall_ns"
echo "hr_skew_ns = $&hr_skew_ns"

* LP swing from both start states
* OUT follows when both edges land well inside their half period and OUT holds
* its level until the tap's next edge. A failed meas leaves lp_toggles at 0.
alterparam mode_hr=0
set lp_toggles = 1
foreach start 0 1
  alterparam start_high=$start
  reset
  tran 5n 5u
  meas tran lp_vring_v avg v(vring) from=$&t_release to=5u
  let th_tap = lp_vring_v/2
  let th_out = vecmax(v(vddd))/2
  let lp_tap_rise = 0
  let lp_tap_next = 0
  let lp_tap_fall = 0
  let lp_out_rise = 0
  let lp_out_fall = 0
  meas tran lp_tap_rise when v(t10)=$&th_tap rise=1 td=$&t_settled
  meas tran lp_tap_next when v(t10)=$&th_tap rise=2 td=$&t_settled
  meas tran lp_tap_fall when v(t10)=$&th_tap fall=1 td=$&lp_tap_rise
  meas tran lp_out_rise when v(out)=$&th_out rise=1 td=$&lp_tap_rise
  meas tran lp_out_fall when v(out)=$&th_out fall=1 td=$&lp_tap_fall
  let period = lp_tap_next - lp_tap_rise
  let lp_tap_mhz = 1e-6/period
  let lp_rise_ns = (lp_out_rise - lp_tap_rise)*1e9
  let lp_fall_ns = (lp_out_fall - lp_tap_fall)*1e9
  let t_high = lp_tap_fall - 0.02*period
  let t_low = lp_tap_next - 0.02*period
  meas tran lp_out_high find v(out) at=$&t_high
  meas tran lp_out_low find v(out) at=$&t_low
  meas tran lp_idd avg i(vddd_dut) from=$&lp_tap_rise to=$&lp_tap_next
  let lp_idd_na = -lp_idd*1e9
  let edges_found = (lp_tap_rise gt 0) * (lp_tap_fall gt lp_tap_rise) * (lp_tap_next gt lp_tap_fall)
  let edges_found = edges_found * (lp_out_rise gt lp_tap_rise) * (lp_out_fall gt lp_tap_fall)
  let edges_soon = (lp_rise_ns lt 0.2e9*period) * (lp_fall_ns lt 0.2e9*period)
  let levels_held = (lp_out_high gt 1.8*th_out) * (lp_out_low lt 0.2*th_out)
  let ok = edges_found * edges_soon * levels_held
  if ok eq 0
    set lp_toggles = 0
  end
  echo "lp_vring_v = $&lp_vring_v"
  echo "lp_tap_mhz = $&lp_tap_mhz"
  echo "lp_rise_ns = $&lp_rise_ns"
  echo "lp_fall_ns = $&lp_fall_ns"
  echo "lp_idd_na = $&lp_idd_na"
end
echo "lp_toggles = $lp_toggles"

* Static VDDD current with the ring held at the LP level
* The hold is never released, so OUT stays high (start_high=1, taps 10 and 11
* at VRING and 0) or low, and the current is read once the supply ramp has
* settled. Results go to shell variables, since each run opens a new plot.
alterparam t_release=1
set lp_static_held = 1
foreach start 0 1
  alterparam start_high=$start
  reset
  tran 1n 400n
  meas tran held_out find v(out) at=400n
  meas tran held_idd avg i(vddd_dut) from=300n to=400n
  let held_na = -held_idd*1e9
  let out_high = held_out gt 0.9*vecmax(v(vddd))
  if $start eq 1
    set lp_static_high_na = "$&held_na"
    let held_ok = out_high
  else
    set lp_static_low_na = "$&held_na"
    let held_ok = 1 - out_high
  end
  if held_ok eq 0
    set lp_static_held = 0
  end
end
echo "lp_static_high_na = $lp_static_high_na"
echo "lp_static_low_na = $lp_static_low_na"
echo "lp_static_held = $lp_static_held"
.endc
.end
