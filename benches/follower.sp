Follower gate current and the gate node's own leakage at the settled LP and HR levels, with the ring as a DC load

* supplies and the IREF mirror
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref nref 0 0.5u
XMR nref nref vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML iref_lp nref vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH iref_hr nref vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vsettle settle 0 0

* LP channel
Vmode_lp mode_lp 0 0
xbias_lp iref_lp mode_lp bias_lp vdda vddd 0 biasgen
xres_lp bias_lp node_lp settle vddd 0 pseudores
Vgate_lp node_lp gate_lp 0
xfol_lp vdda gate_lp vring_lp 0 follower
* VRING over the ring's mean current at 2 MHz, typical corner
Rring_lp vring_lp 0 215k

* HR channel
Vmode_hr mode_hr 0 {vddd}
xbias_hr iref_hr mode_hr bias_hr vdda vddd 0 biasgen
xres_hr bias_hr node_hr settle vddd 0 pseudores
Vgate_hr node_hr gate_hr 0
xfol_hr vdda gate_hr vring_hr 0 follower
* VRING over the ring's mean current at 25 MHz, typical corner
Rring_hr vring_hr 0 14.3k

* gate node alone in each mode: a pseudo-resistor with no follower, its GATE
* held at BIAS, so the source carries only the node's own leakage (settle
* switch, the pair's junctions and gates) and none of the pair's current.
* Both figures are drawn from the node, as the gate current is.
xres_lp_alone bias_lp alone_lp settle vddd 0 pseudores
Valone_lp bias_lp alone_lp 0
xres_hr_alone bias_hr alone_hr settle vddd 0 pseudores
Valone_hr bias_hr alone_hr 0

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
print lp_gate_pa hr_gate_pa lp_drop_mv hr_drop_mv lp_gate_v hr_gate_v
print lp_node_leak_pa hr_node_leak_pa
.endc
.end
