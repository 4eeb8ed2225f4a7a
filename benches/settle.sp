LP-to-HR mode change: gate error when SETTLE falls, and the gate drift in the hold after it

* supplies, IREF mirror and bias
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref nref 0 0.5u
XMR nref nref vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO iref nref vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias iref mode bias vdda vddd 0 biasgen

* MODE rises at 1 us and SETTLE is held for 25 us from then
Vmode mode 0 pwl(0 0 1u 0 1.001u {vddd})
Vsettle settle 0 pwl(0 0 1u 0 1.001u {vddd} 26u {vddd} 26.001u 0)

* two gates, each with its microphone, pad, pseudores and follower
Vmic_p mic_p 0 0
Cmic_p mic_p gate_p 1.5p
Cpad_p gate_p 0 0.3p
xres_p bias gate_p settle vddd 0 pseudores
xfol_p vdda gate_p vring_p 0 follower
Rring_p vring_p 0 14.3k
Vmic_n mic_n 0 0
Cmic_n mic_n gate_n 1.5p
Cpad_n gate_n 0 0.3p
xres_n bias gate_n settle vddd 0 pseudores
xfol_n vdda gate_n vring_n 0 follower
Rring_n vring_n 0 14.3k

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(bias) v(gate_p) v(gate_n)
tran 20n 1.03m 0 0.5u

* the final HR level is the bias tap at the end of the hold
meas tran bias_final find v(bias) at=1.025m
meas tran gate_p_release find v(gate_p) at=25.99u
meas tran gate_n_release find v(gate_n) at=25.99u
meas tran gate_p_after find v(gate_p) at=27u
meas tran gate_n_after find v(gate_n) at=27u
meas tran gate_p_hold find v(gate_p) at=1.027m
meas tran gate_n_hold find v(gate_n) at=1.027m

* worst side of each figure
* ngspice takes > in a let for a redirection, so the larger value comes from arithmetic
let error_p = abs(gate_p_release - bias_final)
let error_n = abs(gate_n_release - bias_final)
let settle_error_mv = 1e3 * (error_p + error_n + abs(error_p - error_n)) / 2
let step_p = abs(gate_p_after - gate_p_release)
let step_n = abs(gate_n_after - gate_n_release)
let release_step_mv = 1e3 * (step_p + step_n + abs(step_p - step_n)) / 2
let drift_p = abs(gate_p_hold - gate_p_after)
let drift_n = abs(gate_n_hold - gate_n_after)
let hold_drift_mv = 1e3 * (drift_p + drift_n + abs(drift_p - drift_n)) / 2
print settle_error_mv release_step_mv hold_drift_mv
.endc
.end
