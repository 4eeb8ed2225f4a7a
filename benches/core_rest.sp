core_rest: LP rest frequency of both rings of the drawn core, gates at the LP bias level
.include ../spice/shifter_load.sp

* The drawn core's configuration lists vco_core alone, so this row is judged
* on the extracted core. The bias generator and pseudo-resistors come from
* their xschem netlists, which are written as top cells, so we wrap each in
* its subcircuit here with the ports of its symbol. The bias generator's
* netlist carries the vco_stage that its replica uses.
.subckt biasgen IREF MODE BIAS PRBIAS VDDA VDDD VSS VCASC BYPASS_B
.include ../build/cells/biasgen.spice
.ends biasgen

.subckt pseudores BIAS GATE PRBIAS SETTLE MODE VDDD VSS
.include ../build/cells/pseudores.spice
.ends pseudores

.subckt cascode VDDA D VCASC BYPASS_B
.include ../build/cells/cascode.spice
.ends cascode

* SETTLE is held high, so the pseudo-resistor's switch puts each gate at the
* LP bias level. Tap 0 of each ring is held low in the operating point, so
* every stage starts decided, and the rings start when the hold is released.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* IREF from a PMOS mirror on VDDA, its gate line decoupled to VDDA
xmref pref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmout iref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iref pref 0 0.5u
cpref pref vdda 1p

* logic levels through a source impedance: LP, SETTLE high
vmode mode_s 0 0
rmode mode_s mode 1k
vsettle settle_s 0 {vddd}
rsettle settle_s settle 1k

* bias and both gate holds
xbias iref mode bias prbias vdda vddd 0 vcasc bypass_b biasgen
xprp bias gp prbias settle mode vddd 0 pseudores
xprn bias gn prbias settle mode vddd 0 pseudores

* microphone at rest, with its pad capacitance
cmicp 0 gp 1.5p
cmicn 0 gn 1.5p
cpadp gp 0 0.3p
cpadn gn 0 0.3p

* drawn core
xcore gp gn
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20
+ vrp vrn vdda 0 drain_p drain_n 0 vco_core
xcas_p vdda drain_p vcasc bypass_b cascode
xcas_n vdda drain_n vcasc bypass_b cascode

* tap loads: two shifter inputs and the wire of each tap
xloadp
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20
+ vddd 0 ring_shifter_load
xloadn
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20
+ vddd 0 ring_shifter_load

.ic v(tp0)=0 v(tn0)=0

* The largest time step is 1 ns, because with 5 ns the LP rings read about 2%
* slow.
.option method=gear reltol=1e-3
.control
set num_threads=1
save v(tp0) v(tn0) v(vrp) v(vrn) v(gp) v(gn)
tran 5n 6u 0 1n
meas tran vrp avg v(vrp) from=2u to=6u
meas tran vrn avg v(vrn) from=2u to=6u
meas tran gate_p avg v(gp) from=2u to=6u
meas tran gate_n avg v(gn) from=2u to=6u
let half_p = vrp / 2
let half_n = vrn / 2
meas tran tp_start when v(tp0)=half_p rise=2
meas tran tp_end when v(tp0)=half_p rise=5
meas tran tn_start when v(tn0)=half_n rise=2
meas tran tn_end when v(tn0)=half_n rise=5
let lp_rest_p_mhz = 3 / (tp_end - tp_start) / 1e6
let lp_rest_n_mhz = 3 / (tn_end - tn_start) / 1e6
let lp_rest_min_mhz = min(lp_rest_p_mhz, lp_rest_n_mhz)
echo "lp_rest_p_mhz = $&lp_rest_p_mhz"
echo "lp_rest_n_mhz = $&lp_rest_n_mhz"
echo "lp_rest_min_mhz = $&lp_rest_min_mhz"
echo "lp_vring_p_v = $&vrp"
echo "lp_vring_n_v = $&vrn"
echo "lp_gate_p_v = $&gate_p"
echo "lp_gate_n_v = $&gate_n"
rusage time
.endc
.end
