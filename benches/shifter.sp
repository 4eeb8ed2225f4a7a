shifter: tap-to-VDDD level shifter at the HR and LP swings

* ring supply and tap rate, HR first, then LP after alterparam
.param vring_hr=0.55 vring_lp=0.30
.param f_hr=30e6 f_lp=2e6 f_clk=5.12e6
.param mode_lp=0
.param vring='mode_lp ? vring_lp : vring_hr'
.param f_tap='mode_lp ? f_lp : f_hr'
.param t_stage='1/(42*f_tap)'
.param t_first='0.25/f_tap'
.csparam f_hr={f_hr}
.csparam f_lp={f_lp}

* The tap stages are driven 0.3 V past both rails of VRING. A 0.30 V ring
* cannot run at the slow corner, and the overdrive keeps the tap edges
* ring-like there while the taps themselves still swing from 0 to VRING.
.param overdrive=0.3
.param low='-overdrive'
.param high='vring+overdrive'

* VDDD from a ramp, so the latches start from a real power-up
vddd vddd 0 pwl(0 0 5n {vddd})
vring vring 0 {vring}

* four ring taps k-1 .. k+2, one stage apart, from ring stages on VRING
vdrp drive_prev 0 pulse({low} {high} {t_first-t_stage} {t_stage} {t_stage} {0.5/f_tap-t_stage} {1/f_tap})
vdrk drive 0 pulse({high} {low} {t_first} {t_stage} {t_stage} {0.5/f_tap-t_stage} {1/f_tap})
vdrn drive_next 0 pulse({low} {high} {t_first+t_stage} {t_stage} {t_stage} {0.5/f_tap-t_stage} {1/f_tap})
vdra drive_after 0 pulse({high} {low} {t_first+2*t_stage} {t_stage} {t_stage} {0.5/f_tap-t_stage} {1/f_tap})
xsp drive_prev tap_prev vring 0 vco_stage
xsk drive tap vring 0 vco_stage
xsn drive_next tap_next vring 0 vco_stage
xsa drive_after tap_after vring 0 vco_stage

* next ring stages and tap wires as loads
xlk tap load vring 0 vco_stage
xln tap_next load_next vring 0 vco_stage
cwk tap 0 10f
cwn tap_next 0 10f
cwl load 0 10f
cwm load_next 0 10f

* shifter under test with its neighbours, so each tap carries two inputs
xdut tap tap_next out vddd 0 lvlshift
xprev tap_prev tap out_prev vddd 0 lvlshift
xnext tap_next tap_after out_next vddd 0 lvlshift

* output load: one sampler clocked through a kit buffer, and wire
vclk clk_src 0 pulse(0 {vddd} 20n 0.2n 0.2n {0.5/f_clk-0.2n} {1/f_clk})
xbclk clk clk_src vddd 0 sg13g2_buf_1
xsmp out clk sample vddd 0 sampler
cwo out 0 5f

.option method=trap reltol=1e-3 abstol=1e-11 chgtol=1e-15 rshunt=1e12
.control
set num_threads=1
save v(tap) v(tap_next) v(out) v(vring) v(vddd)

* HR swing, edges of the third period
let t_stop = 4/f_hr
let t_step = 1/(500*f_hr)
let t_skip = 2/f_hr
tran $&t_step $&t_stop
let th_tap = vecmax(v(vring))/2
let th_out = vecmax(v(vddd))/2
meas tran hr_tap_rise when v(tap)=$&th_tap rise=1 td=$&t_skip
meas tran hr_out_rise when v(out)=$&th_out rise=1 td=$&hr_tap_rise
meas tran hr_tap_fall when v(tap)=$&th_tap fall=1 td=$&t_skip
meas tran hr_out_fall when v(out)=$&th_out fall=1 td=$&hr_tap_fall
let hr_rise_ns = (hr_out_rise - hr_tap_rise)*1e9
let hr_fall_ns = (hr_out_fall - hr_tap_fall)*1e9
let hr_skew_ns = hr_rise_ns - hr_fall_ns
echo "hr_rise_ns = $&hr_rise_ns"
echo "hr_fall_ns = $&hr_fall_ns"
echo "hr_skew_ns = $&hr_skew_ns"

* LP swing, edges of the second period and the output level before the next edge
alterparam mode_lp=1
reset
let t_stop = 2.6/f_lp
let t_step = 1/(500*f_lp)
let t_skip = 1/f_lp
tran $&t_step $&t_stop
let th_tap = vecmax(v(vring))/2
let th_out = vecmax(v(vddd))/2
meas tran lp_tap_rise when v(tap)=$&th_tap rise=1 td=$&t_skip
meas tran lp_out_rise when v(out)=$&th_out rise=1 td=$&lp_tap_rise
meas tran lp_tap_fall when v(tap)=$&th_tap fall=1 td=$&t_skip
meas tran lp_out_fall when v(out)=$&th_out fall=1 td=$&lp_tap_fall
let t_high = lp_tap_rise + 0.45/f_lp
let t_low = lp_tap_fall + 0.45/f_lp
meas tran lp_out_high find v(out) at=$&t_high
meas tran lp_out_low find v(out) at=$&t_low
let lp_rise_ns = (lp_out_rise - lp_tap_rise)*1e9
let lp_fall_ns = (lp_out_fall - lp_tap_fall)*1e9

* OUT follows when both edges land within the half period and hold their level
let lp_toggles = 0
let half_ns = 0.45e9/f_lp
if lp_out_high > 1.8*th_out
  if lp_out_low < 0.2*th_out
    if lp_rise_ns < half_ns
      if lp_fall_ns < half_ns
        let lp_toggles = 1
      end
    end
  end
end

echo "lp_toggles = $&lp_toggles"
echo "lp_rise_ns = $&lp_rise_ns"
echo "lp_fall_ns = $&lp_fall_ns"
.endc
.end
