hold_mismatch: settled gate offset from the mismatch of the two gate holds and followers, HR and LP

* Each gate hold and follower is its own instance, so each draws its own
* mismatch. The offset is P minus N gate, converted to LSB with the tuning
* gain at the gate, 89 MHz/V over 121.9 kHz in HR and 26 MHz/V over
* 30.5 kHz in LP.
.param hr = 1
.param force = 0

* supplies and the IREF mirror
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref nref 0 0.5u
XMR nref nref vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO iref nref vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vmode mode 0 {hr * vddd}
Vsettle settle 0 0

* one bias generator for both channels
xbias iref mode bias prbias vdda vddd 0 vcasc bypass_b biasgen

* channel P
xres_p bias hold_p prbias settle mode vddd 0 pseudores
Vhold_p hold_p gate_p 0
xcas_p vdda drain_p vcasc bypass_b cascode
xfol_p drain_p gate_p vring_p 0 follower
Rring_p vring_p 0 {hr ? 14.3e3 : 215e3}

* channel N
xres_n bias hold_n prbias settle mode vddd 0 pseudores
Vhold_n hold_n gate_n 0
xcas_n vdda drain_n vcasc bypass_b cascode
xfol_n drain_n gate_n vring_n 0 follower
Rring_n vring_n 0 {hr ? 14.3e3 : 215e3}

* set-current probe
* Open (1e18 Ohm, 1e-8 pA at the drop) except in the set-current runs, where
* each gate is held 0.1 V below BIAS, so that each hold's own set current is
* read on the same instance and mismatch draw.
Vforce bias force 0.1
Rforce_p force gate_p {force ? 1 : 1e18}
Rforce_n force gate_n {force ? 1 : 1e18}

.option gmin=1e-15

.control
set num_threads=1

* HR, settled gates
op
let hr_gate_p_v = v(gate_p)
let hr_gate_n_v = v(gate_n)
let hr_gate_offset_mv = (v(gate_p) - v(gate_n)) * 1e3
let hr_gate_offset_lsb = hr_gate_offset_mv * 1e-3 * 89e6 / (5.12e6 / 42)
let hr_drop_p_mv = (v(bias) - v(gate_p)) * 1e3
let hr_drop_n_mv = (v(bias) - v(gate_n)) * 1e3
let hr_gate_p_pa = i(Vhold_p) * 1e12
let hr_gate_n_pa = i(Vhold_n) * 1e12
echo "hr_gate_offset_mv = $&hr_gate_offset_mv"
echo "hr_gate_offset_lsb = $&hr_gate_offset_lsb"
echo "hr_gate_p_v = $&hr_gate_p_v"
echo "hr_gate_n_v = $&hr_gate_n_v"
echo "hr_drop_p_mv = $&hr_drop_p_mv"
echo "hr_drop_n_mv = $&hr_drop_n_mv"
echo "hr_gate_p_pa = $&hr_gate_p_pa"
echo "hr_gate_n_pa = $&hr_gate_n_pa"

* HR, set currents
alterparam force = 1
reset
op
let hr_set_p_pa = i(Vhold_p) * 1e12
let hr_set_n_pa = i(Vhold_n) * 1e12
let hr_set_mismatch_pct = (hr_set_p_pa - hr_set_n_pa) / (hr_set_p_pa + hr_set_n_pa) * 200
echo "hr_set_p_pa = $&hr_set_p_pa"
echo "hr_set_n_pa = $&hr_set_n_pa"
echo "hr_set_mismatch_pct = $&hr_set_mismatch_pct"

* LP, settled gates
alterparam hr = 0
alterparam force = 0
reset
op
let lp_gate_p_v = v(gate_p)
let lp_gate_n_v = v(gate_n)
let lp_gate_offset_mv = (v(gate_p) - v(gate_n)) * 1e3
let lp_gate_offset_lsb = lp_gate_offset_mv * 1e-3 * 26e6 / (1.28e6 / 42)
let lp_drop_p_mv = (v(bias) - v(gate_p)) * 1e3
let lp_drop_n_mv = (v(bias) - v(gate_n)) * 1e3
let lp_gate_p_pa = i(Vhold_p) * 1e12
let lp_gate_n_pa = i(Vhold_n) * 1e12
echo "lp_gate_offset_mv = $&lp_gate_offset_mv"
echo "lp_gate_offset_lsb = $&lp_gate_offset_lsb"
echo "lp_gate_p_v = $&lp_gate_p_v"
echo "lp_gate_n_v = $&lp_gate_n_v"
echo "lp_drop_p_mv = $&lp_drop_p_mv"
echo "lp_drop_n_mv = $&lp_drop_n_mv"
echo "lp_gate_p_pa = $&lp_gate_p_pa"
echo "lp_gate_n_pa = $&lp_gate_n_pa"

* LP, set currents
alterparam force = 1
reset
op
let lp_set_p_pa = i(Vhold_p) * 1e12
let lp_set_n_pa = i(Vhold_n) * 1e12
let lp_set_mismatch_pct = (lp_set_p_pa - lp_set_n_pa) / (lp_set_p_pa + lp_set_n_pa) * 200
echo "lp_set_p_pa = $&lp_set_p_pa"
echo "lp_set_n_pa = $&lp_set_n_pa"
echo "lp_set_mismatch_pct = $&lp_set_mismatch_pct"
rusage all
.endc
.end
