HR front-end noise at 1 kHz, both sides, referred to the differential microphone source

* supplies, IREF mirror and the HR bias
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref nref 0 0.5u
XMR nref nref vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO iref nref vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vmode mode 0 {vddd}
xbias iref mode bias vdda vddd 0 biasgen
Vsettle settle 0 0

* differential microphone source
Vin src 0 dc 0 ac 1
Esrc_p mic_p 0 src 0 0.5
Esrc_n mic_n 0 src 0 -0.5

* side P
Cmic_p mic_p gate_p 1.5p
Cpad_p gate_p 0 0.3p
xres_p bias gate_p settle vddd 0 pseudores
xfol_p vdda gate_p vring_p 0 follower
* the ring's own noise is counted elsewhere, so its DC stand-in is noiseless
Rring_p vring_p 0 14.3k noisy=0

* side N
Cmic_n mic_n gate_n 1.5p
Cpad_n gate_n 0 0.3p
xres_n bias gate_n settle vddd 0 pseudores
xfol_n vdda gate_n vring_n 0 follower
Rring_n vring_n 0 14.3k noisy=0

* KLU breaks .noise
.option sparse

.control
set num_threads=1
noise v(vring_p, vring_n) Vin lin 1 1k 1k 1
setplot noise1
let gain = onoise_spectrum / inoise_spectrum
let hr_noise_1k_nv = inoise_spectrum * 1e9

* follower: gate-current shot noise apart from its channel noise
let gate_p = onoise_n.xfol_p.xm1.nsg13_lv_nmos_igs^2 + onoise_n.xfol_p.xm1.nsg13_lv_nmos_igd^2
let gate_n = onoise_n.xfol_n.xm1.nsg13_lv_nmos_igs^2 + onoise_n.xfol_n.xm1.nsg13_lv_nmos_igd^2
let follower_p = onoise_n.xfol_p.xm1.nsg13_lv_nmos^2 - gate_p
let follower_n = onoise_n.xfol_n.xm1.nsg13_lv_nmos^2 - gate_n
let hr_noise_gate_nv = sqrt(gate_p + gate_n) / gain * 1e9
let hr_noise_follower_nv = sqrt(follower_p + follower_n) / gain * 1e9

* pseudo-resistor pair, settle switch and its inverter
let res_p = onoise_n.xres_p.xm1.nsg13_lv_pmos^2 + onoise_n.xres_p.xm2.nsg13_lv_pmos^2 + onoise_n.xres_p.xm3.nsg13_lv_nmos^2 + onoise_n.xres_p.xm4.nsg13_lv_pmos^2 + onoise_n.xres_p.xm5.nsg13_lv_pmos^2 + onoise_n.xres_p.xm6.nsg13_lv_nmos^2
let res_n = onoise_n.xres_n.xm1.nsg13_lv_pmos^2 + onoise_n.xres_n.xm2.nsg13_lv_pmos^2 + onoise_n.xres_n.xm3.nsg13_lv_nmos^2 + onoise_n.xres_n.xm4.nsg13_lv_pmos^2 + onoise_n.xres_n.xm5.nsg13_lv_pmos^2 + onoise_n.xres_n.xm6.nsg13_lv_nmos^2
let hr_noise_pseudores_nv = sqrt(res_p + res_n) / gain * 1e9

* rsil, whose thermal part must not be zero
let rsil_p = onoise_n.xfol_p.xr1.nr1^2
let rsil_n = onoise_n.xfol_n.xr1.nr1^2
let hr_noise_rsil_nv = sqrt(rsil_p + rsil_n) / gain * 1e9
print hr_noise_1k_nv hr_noise_gate_nv hr_noise_follower_nv hr_noise_pseudores_nv hr_noise_rsil_nv
let rsil_thermal_p = "onoise_n.xfol_p.xr1.nr1_body thermal noise" * 1
let rsil_thermal_n = "onoise_n.xfol_n.xr1.nr1_body thermal noise" * 1
let hr_noise_rsil_thermal_nv = sqrt(rsil_thermal_p^2 + rsil_thermal_n^2) / gain * 1e9
print hr_noise_rsil_thermal_nv
.endc
.end
