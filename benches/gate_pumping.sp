gate_pumping: shift of the HR gate's mean under a 1 kHz tone of 64 mV peak at the microphone, against the still gate

.param tone = 64m
.param pulse = 0

* supplies and the IREF mirror
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref nref 0 0.5u
XMR nref nref vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO iref nref vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vmode mode 0 {vddd}
Vsettle settle 0 pwl(0 {pulse * vddd} 10u {pulse * vddd} 10.1u 0)

* HR channel with the bench microphone
xbias iref mode bias prbias vdda vddd 0 vcasc bypass_b biasgen
xres bias gate prbias settle mode vddd 0 pseudores
xcas vdda drain vcasc bypass_b cascode
xfol drain gate vring 0 follower
Vmic mic 0 sin(0 {tone} 1k)
Cmic mic gate 1.5p
Cpad gate 0 0.3p
* VRING over the ring's mean current at 25 MHz, typical corner
Rring vring 0 14.3k

* thermal voltage at the corner's temperature
Bthermal thermal 0 v = 8.617333e-5 * (temper + 273.15)

.option method=gear reltol=1e-4 gmin=1e-15

.control
set num_threads=1

* still gate: operating point with SETTLE low and no tone
op
let hr_gate_still_v = v(gate)
let hr_bias_v = v(bias)
echo "hr_gate_still_v = $&hr_gate_still_v"
echo "hr_bias_v = $&hr_bias_v"
set still = "$&hr_gate_still_v"

* tone from the start, gate released at the bias level after 10 us
* The gate's time constant is about 50 ms at typ, so 400 ms leaves the mean
* well settled. The largest step of 10 us gives 100 points a tone period.
alterparam pulse = 1
reset
save v(gate) v(thermal)
tran 10u 400m 0 10u

* last 20 whole periods, and 20 periods 50 ms earlier for the drift
meas tran gate_mean avg v(gate) from=380m to=400m
meas tran gate_early avg v(gate) from=330m to=350m
meas tran gate_max max v(gate) from=380m to=400m
meas tran gate_min min v(gate) from=380m to=400m
meas tran ut avg v(thermal) from=380m to=400m

let hr_pump_mv = (gate_mean - $still) * 1e3
let hr_pump_drift_mv = (gate_mean - gate_early) * 1e3
let hr_gate_tone_mv = (gate_max - gate_min) / 2 * 1e3

* -UT ln I0(A/UT) at the measured amplitude, I0 from its power series
let x = (gate_max - gate_min) / 2 / ut
let term = 1
let bessel = 1
let k = 1
while k le 40
  let term = term * (x / 2) * (x / 2) / (k * k)
  let bessel = bessel + term
  let k = k + 1
end
let hr_pump_formula_mv = -ut * ln(bessel) * 1e3
let hr_pump_ratio = hr_pump_mv / hr_pump_formula_mv
echo "hr_pump_mv = $&hr_pump_mv"
echo "hr_pump_drift_mv = $&hr_pump_drift_mv"
echo "hr_gate_tone_mv = $&hr_gate_tone_mv"
echo "hr_pump_formula_mv = $&hr_pump_formula_mv"
echo "hr_pump_ratio = $&hr_pump_ratio"
rusage all
.endc
.end
