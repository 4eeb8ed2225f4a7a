core_rest: LP rest frequency of both rings of the drawn core, gates at the LP bias level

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
xbias iref mode bias vdda vddd 0 biasgen
xprp bias gp settle vddd 0 pseudores
xprn bias gn settle vddd 0 pseudores

* microphone at rest, with its pad capacitance
cmicp 0 gp 1.5p
cmicn 0 gn 1.5p
cpadp gp 0 0.3p
cpadn gn 0 0.3p

* drawn core
xcore gp gn
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20
+ vrp vrn vdda 0 vco_core

* Each tap drives input INP of one shifter and INN of the one before, so it
* carries both input gates, with their drains held at VSS, and about 10 fF of
* wire to the shifter row as a kit MIM capacitor.

* ring P tap loads
xinpp0 0 tp0 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnp0 0 tp0 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwp0 tp0 0 cap_cmim w=2.6u l=2.6u
xinpp1 0 tp1 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnp1 0 tp1 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwp1 tp1 0 cap_cmim w=2.6u l=2.6u
xinpp2 0 tp2 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnp2 0 tp2 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwp2 tp2 0 cap_cmim w=2.6u l=2.6u
xinpp3 0 tp3 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnp3 0 tp3 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwp3 tp3 0 cap_cmim w=2.6u l=2.6u
xinpp4 0 tp4 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnp4 0 tp4 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwp4 tp4 0 cap_cmim w=2.6u l=2.6u
xinpp5 0 tp5 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnp5 0 tp5 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwp5 tp5 0 cap_cmim w=2.6u l=2.6u
xinpp6 0 tp6 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnp6 0 tp6 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwp6 tp6 0 cap_cmim w=2.6u l=2.6u
xinpp7 0 tp7 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnp7 0 tp7 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwp7 tp7 0 cap_cmim w=2.6u l=2.6u
xinpp8 0 tp8 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnp8 0 tp8 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwp8 tp8 0 cap_cmim w=2.6u l=2.6u
xinpp9 0 tp9 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnp9 0 tp9 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwp9 tp9 0 cap_cmim w=2.6u l=2.6u
xinpp10 0 tp10 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnp10 0 tp10 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwp10 tp10 0 cap_cmim w=2.6u l=2.6u
xinpp11 0 tp11 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnp11 0 tp11 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwp11 tp11 0 cap_cmim w=2.6u l=2.6u
xinpp12 0 tp12 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnp12 0 tp12 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwp12 tp12 0 cap_cmim w=2.6u l=2.6u
xinpp13 0 tp13 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnp13 0 tp13 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwp13 tp13 0 cap_cmim w=2.6u l=2.6u
xinpp14 0 tp14 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnp14 0 tp14 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwp14 tp14 0 cap_cmim w=2.6u l=2.6u
xinpp15 0 tp15 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnp15 0 tp15 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwp15 tp15 0 cap_cmim w=2.6u l=2.6u
xinpp16 0 tp16 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnp16 0 tp16 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwp16 tp16 0 cap_cmim w=2.6u l=2.6u
xinpp17 0 tp17 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnp17 0 tp17 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwp17 tp17 0 cap_cmim w=2.6u l=2.6u
xinpp18 0 tp18 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnp18 0 tp18 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwp18 tp18 0 cap_cmim w=2.6u l=2.6u
xinpp19 0 tp19 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnp19 0 tp19 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwp19 tp19 0 cap_cmim w=2.6u l=2.6u
xinpp20 0 tp20 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnp20 0 tp20 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwp20 tp20 0 cap_cmim w=2.6u l=2.6u

* ring N tap loads
xinpn0 0 tn0 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnn0 0 tn0 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn0 tn0 0 cap_cmim w=2.6u l=2.6u
xinpn1 0 tn1 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnn1 0 tn1 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn1 tn1 0 cap_cmim w=2.6u l=2.6u
xinpn2 0 tn2 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnn2 0 tn2 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn2 tn2 0 cap_cmim w=2.6u l=2.6u
xinpn3 0 tn3 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnn3 0 tn3 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn3 tn3 0 cap_cmim w=2.6u l=2.6u
xinpn4 0 tn4 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnn4 0 tn4 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn4 tn4 0 cap_cmim w=2.6u l=2.6u
xinpn5 0 tn5 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnn5 0 tn5 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn5 tn5 0 cap_cmim w=2.6u l=2.6u
xinpn6 0 tn6 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnn6 0 tn6 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn6 tn6 0 cap_cmim w=2.6u l=2.6u
xinpn7 0 tn7 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnn7 0 tn7 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn7 tn7 0 cap_cmim w=2.6u l=2.6u
xinpn8 0 tn8 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnn8 0 tn8 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn8 tn8 0 cap_cmim w=2.6u l=2.6u
xinpn9 0 tn9 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnn9 0 tn9 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn9 tn9 0 cap_cmim w=2.6u l=2.6u
xinpn10 0 tn10 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnn10 0 tn10 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn10 tn10 0 cap_cmim w=2.6u l=2.6u
xinpn11 0 tn11 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnn11 0 tn11 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn11 tn11 0 cap_cmim w=2.6u l=2.6u
xinpn12 0 tn12 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnn12 0 tn12 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn12 tn12 0 cap_cmim w=2.6u l=2.6u
xinpn13 0 tn13 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnn13 0 tn13 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn13 tn13 0 cap_cmim w=2.6u l=2.6u
xinpn14 0 tn14 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnn14 0 tn14 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn14 tn14 0 cap_cmim w=2.6u l=2.6u
xinpn15 0 tn15 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnn15 0 tn15 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn15 tn15 0 cap_cmim w=2.6u l=2.6u
xinpn16 0 tn16 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnn16 0 tn16 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn16 tn16 0 cap_cmim w=2.6u l=2.6u
xinpn17 0 tn17 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnn17 0 tn17 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn17 tn17 0 cap_cmim w=2.6u l=2.6u
xinpn18 0 tn18 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnn18 0 tn18 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn18 tn18 0 cap_cmim w=2.6u l=2.6u
xinpn19 0 tn19 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnn19 0 tn19 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn19 tn19 0 cap_cmim w=2.6u l=2.6u
xinpn20 0 tn20 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnn20 0 tn20 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn20 tn20 0 cap_cmim w=2.6u l=2.6u

.ic v(tp0)=0 v(tn0)=0

.option method=gear reltol=1e-3
.control
set num_threads=1
save v(tp0) v(tn0) v(vrp) v(vrn) v(gp) v(gn)
tran 5n 16u
meas tran vrp avg v(vrp) from=2u to=16u
meas tran vrn avg v(vrn) from=2u to=16u
meas tran gate_p avg v(gp) from=2u to=16u
meas tran gate_n avg v(gn) from=2u to=16u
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
