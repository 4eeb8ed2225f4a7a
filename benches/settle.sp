Mode changes LP to HR and HR to LP: gate error when SETTLE falls, release step, hold drift, and the line error, cascode line error and hold conductance when VALID rises

* supplies, IREF mirror and bias
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref nref 0 0.5u
XMR nref nref vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO iref nref vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias iref mode bias prbias vdda vddd 0 vcasc bypass_b biasgen

* MODE_A and SETTLE from the logic, through kit buffers
* The operating point is taken in LP with SETTLE high, and SETTLE falls at 0.5 us. MODE_A rises at
* 1 us with SETTLE, held for 16 HR clocks (3.125 us). After a 1 ms hold in HR, MODE_A falls at
* 1.01 ms with SETTLE, held for 16 LP clocks (12.5 us), and LP is held for 1 ms.
Vmode_s mode_s 0 pwl(0 0 1u 0 1.0001u {vddd} 1.01m {vddd} 1.0100001m 0)
Vsettle_s settle_s 0 pwl(0 {vddd} 0.5u {vddd} 0.5001u 0 1u 0 1.0001u {vddd}
+ 4.125u {vddd} 4.1251u 0 1.01m 0 1.0100001m {vddd} 1.0225m {vddd} 1.0225001m 0)
xbmode mode mode_s vddd 0 sg13g2_buf_1
xbsettle settle settle_s vddd 0 sg13g2_buf_1

* two gates, each with its microphone, pad, pseudo-resistor and follower
Vmic_p mic_p 0 0
Cmic_p mic_p gate_p 1.5p
Cpad_p gate_p 0 0.3p
xres_p bias gate_p prbias settle mode vddd 0 pseudores
xcas_p vdda drain_p vcasc bypass_b cascode
xfol_p drain_p gate_p vring_p 0 follower
Vmic_n mic_n 0 0
Cmic_n mic_n gate_n 1.5p
Cpad_n gate_n 0 0.3p
xres_n bias gate_n prbias settle mode vddd 0 pseudores
xcas_n vdda drain_n vcasc bypass_b cascode
xfol_n drain_n gate_n vring_n 0 follower

* ring equivalents
* A ring draws about one stage's PMOS on-current from VRING, because one node charges at a time.
* A stage PMOS held on matches the ring's supply current within 15% in HR at every corner and in LP
* at typical and slow, and draws 2.4 times less at the fast LP supply of 0.21 V. We use it because
* two oscillating rings cost about 100 s for every 4 us of HR.
XMRP 0 0 vring_p vring_p sg13_lv_pmos w=13u l=0.5u ng=1 m=1 as=4.42p ad=4.42p ps=26.68u pd=26.68u
XMRN 0 0 vring_n vring_n sg13_lv_pmos w=13u l=0.5u ng=1 m=1 as=4.42p ad=4.42p ps=26.68u pd=26.68u

* hold conductance at gate P: two copies with their settle switches open, 5 mV either side of the gate
Eprobe_hi probe_hi_e 0 gate_p 0 1
Vprobe_hi probe_hi_e probe_hi -5m
xres_hi bias probe_hi prbias 0 mode vddd 0 pseudores
Eprobe_lo probe_lo_e 0 gate_p 0 1
Vprobe_lo probe_lo_e probe_lo 5m
xres_lo bias probe_lo prbias 0 mode vddd 0 pseudores

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(bias) v(prbias) v(gate_p) v(gate_n) v(settle) v(vddd) v(vcasc) i(Vprobe_hi) i(Vprobe_lo)
tran 10n 2.03m 0 0.1u

* release instants from the buffered SETTLE
meas tran vddd_level find v(vddd) at=0.1u
let half = vddd_level / 2
meas tran t_rel_hr when v(settle)=$&half fall=2
meas tran t_rel_lp when v(settle)=$&half fall=3
let t_after_hr = t_rel_hr + 1u
let t_hold_hr = t_rel_hr + 1m
let t_hold_lp = t_rel_lp + 1m

* VALID rises 4 clocks of the new mode after SETTLE falls
let t_valid_hr = t_rel_hr + 4 / 5.12e6
let t_valid_lp = t_rel_lp + 4 / 1.28e6

* final levels: LP before the first change, HR at the end of the HR hold
meas tran lp_final find v(bias) at=0.99u
meas tran hr_final find v(bias) at=1.0099m
meas tran gate_p_3us find v(gate_p) at=4u
meas tran gate_n_3us find v(gate_n) at=4u
meas tran gate_p_release find v(gate_p) at=$&t_rel_hr
meas tran gate_n_release find v(gate_n) at=$&t_rel_hr
meas tran gate_p_after find v(gate_p) at=$&t_after_hr
meas tran gate_n_after find v(gate_n) at=$&t_after_hr
meas tran gate_p_hold find v(gate_p) at=$&t_hold_hr
meas tran gate_n_hold find v(gate_n) at=$&t_hold_hr
meas tran gate_p_lp find v(gate_p) at=$&t_rel_lp
meas tran gate_n_lp find v(gate_n) at=$&t_rel_lp
meas tran gate_p_lp_hold find v(gate_p) at=$&t_hold_lp
meas tran gate_n_lp_hold find v(gate_n) at=$&t_hold_lp
meas tran gate_p_lp_after find v(gate_p) at=$&t_valid_lp
meas tran gate_n_lp_after find v(gate_n) at=$&t_valid_lp

* line and hold conductance when VALID rises and at the end of each hold
let line = v(bias) - v(prbias)
let conductance = (i(Vprobe_hi) - i(Vprobe_lo)) / 10m
meas tran line_valid_hr find line at=$&t_valid_hr
meas tran line_final_hr find line at=$&t_hold_hr
meas tran line_valid_lp find line at=$&t_valid_lp
meas tran line_final_lp find line at=$&t_hold_lp
meas tran g_valid_hr find conductance at=$&t_valid_hr
meas tran g_final_hr find conductance at=$&t_hold_hr
meas tran g_valid_lp find conductance at=$&t_valid_lp
meas tran g_final_lp find conductance at=$&t_hold_lp

* cascode line when VALID rises in LP, after the bypass lets the drains fall
meas tran vcasc_valid_lp find v(vcasc) at=$&t_valid_lp
meas tran vcasc_final_lp find v(vcasc) at=$&t_hold_lp

* worst side of each figure
* ngspice takes > in a let for a redirection, so the larger value comes from arithmetic
let error_p = abs(gate_p_release - hr_final)
let error_n = abs(gate_n_release - hr_final)
let settle_error_mv = 1e3 * (error_p + error_n + abs(error_p - error_n)) / 2
let early_p = abs(gate_p_3us - hr_final)
let early_n = abs(gate_n_3us - hr_final)
let error_3us_mv = 1e3 * (early_p + early_n + abs(early_p - early_n)) / 2
let step_p = abs(gate_p_after - gate_p_release)
let step_n = abs(gate_n_after - gate_n_release)
let release_step_mv = 1e3 * (step_p + step_n + abs(step_p - step_n)) / 2
let drift_p = abs(gate_p_hold - gate_p_after)
let drift_n = abs(gate_n_hold - gate_n_after)
let hold_drift_mv = 1e3 * (drift_p + drift_n + abs(drift_p - drift_n)) / 2
let error_lp_p = abs(gate_p_lp - lp_final)
let error_lp_n = abs(gate_n_lp - lp_final)
let lp_settle_error_mv = 1e3 * (error_lp_p + error_lp_n + abs(error_lp_p - error_lp_n)) / 2
let lp_drift_p = abs(gate_p_lp_hold - gate_p_lp_after)
let lp_drift_n = abs(gate_n_lp_hold - gate_n_lp_after)
let lp_hold_drift_mv = 1e3 * (lp_drift_p + lp_drift_n + abs(lp_drift_p - lp_drift_n)) / 2
let hr_line_error_mv = 1e3 * (line_valid_hr - line_final_hr)
let lp_line_error_mv = 1e3 * (line_valid_lp - line_final_lp)
let lp_cascode_error_mv = 1e3 * (vcasc_valid_lp - vcasc_final_lp)
let hr_valid_ps = 1e12 * g_valid_hr
let hr_settled_ps = 1e12 * g_final_hr
let lp_valid_ps = 1e12 * g_valid_lp
let lp_settled_ps = 1e12 * g_final_lp
let hr_level_v = hr_final
let lp_level_v = lp_final
print settle_error_mv release_step_mv hold_drift_mv error_3us_mv lp_settle_error_mv hr_level_v lp_level_v
print lp_hold_drift_mv hr_line_error_mv lp_line_error_mv hr_valid_ps hr_settled_ps lp_valid_ps lp_settled_ps
print lp_cascode_error_mv
rusage all
.endc
.end
