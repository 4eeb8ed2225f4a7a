Follower gate current, the gate node's own leakage, the pseudo-resistor's drop and the gate node's time constant at the settled LP and HR levels, with the ring as a DC load

* supplies and the IREF mirror
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref nref 0 0.5u
XMR nref nref vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML iref_lp nref vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH iref_hr nref vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vsettle settle 0 0

* LP channel, with the microphone and pad on the gate for the time constant
Vmode_lp mode_lp 0 0
xbias_lp iref_lp mode_lp bias_lp prbias_lp vdda vddd 0 vcasc_lp bypass_lp biasgen
xres_lp bias_lp node_lp prbias_lp settle mode_lp vddd 0 pseudores
Vgate_lp node_lp gate_lp 0
xcas_lp vdda drain_lp vcasc_lp bypass_lp cascode
xfol_lp drain_lp gate_lp vring_lp 0 follower
Vmic_lp mic_lp 0 dc 0 ac 1
Cmic_lp mic_lp gate_lp 1.5p
Cpad_lp gate_lp 0 0.3p
* VRING over the ring's mean current at 2 MHz, typical corner
Rring_lp vring_lp 0 215k

* HR channel
Vmode_hr mode_hr 0 {vddd}
xbias_hr iref_hr mode_hr bias_hr prbias_hr vdda vddd 0 vcasc_hr bypass_hr biasgen
xres_hr bias_hr node_hr prbias_hr settle mode_hr vddd 0 pseudores
Vgate_hr node_hr gate_hr 0
xcas_hr vdda drain_hr vcasc_hr bypass_hr cascode
xfol_hr drain_hr gate_hr vring_hr 0 follower
Vmic_hr mic_hr 0 dc 0 ac 1
Cmic_hr mic_hr gate_hr 1.5p
Cpad_hr gate_hr 0 0.3p
* VRING over the ring's mean current at 25 MHz, typical corner
Rring_hr vring_hr 0 14.3k

* gate node alone in each mode: a pseudo-resistor with no follower, its GATE
* held at BIAS, so the source carries only the node's own leakage (settle
* switch, the hold devices' junctions) and none of the hold current.
* Both figures are drawn from the node, as the gate current is.
xres_lp_alone bias_lp alone_lp prbias_lp settle mode_lp vddd 0 pseudores
Valone_lp bias_lp alone_lp 0
xres_hr_alone bias_hr alone_hr prbias_hr settle mode_hr vddd 0 pseudores
Valone_hr bias_hr alone_hr 0

* set current of each mode, with the node's own leakage: GATE held 0.1 V below BIAS
xres_lp_set bias_lp set_lp prbias_lp settle mode_lp vddd 0 pseudores
Vset_lp bias_lp set_lp 0.1
xres_hr_set bias_hr set_hr prbias_hr settle mode_hr vddd 0 pseudores
Vset_hr bias_hr set_hr 0.1

.control
set num_threads=1
op
let lp_gate_pa = i(Vgate_lp) * 1e12
let hr_gate_pa = i(Vgate_hr) * 1e12
let lp_drop_mv = (v(bias_lp) - v(gate_lp)) * 1e3
let hr_drop_mv = (v(bias_hr) - v(gate_hr)) * 1e3
let lp_gate_v = v(gate_lp)
let hr_gate_v = v(gate_hr)
let lp_node_leak_pa = i(Valone_lp) * 1e12
let hr_node_leak_pa = i(Valone_hr) * 1e12
let lp_set_pa = -i(Vset_lp) * 1e12
let hr_set_pa = -i(Vset_hr) * 1e12
let lp_line_v = v(bias_lp) - v(prbias_lp)
let hr_line_v = v(bias_hr) - v(prbias_hr)
print lp_gate_pa hr_gate_pa lp_drop_mv hr_drop_mv lp_gate_v hr_gate_v
print lp_node_leak_pa hr_node_leak_pa lp_set_pa hr_set_pa lp_line_v hr_line_v

* Time constant of each gate node from the phase of the microphone-to-gate
* gain at 10 Hz, which for the single pole is 90 degrees less atan(w tau).
ac lin 1 10 10
let lp_tau_ms = 1e3 / (2 * pi * 10 * tan(real(ph(v(gate_lp)))))
let hr_tau_ms = 1e3 / (2 * pi * 10 * tan(real(ph(v(gate_hr)))))
print lp_tau_ms hr_tau_ms
.endc
.end
