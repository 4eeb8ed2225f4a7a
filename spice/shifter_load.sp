* Tap load of the shifter row, for benches that leave the 42 shifters and the logic out

* Input gates of one lvlshift. Each drain sits where the cell's own node is
* while that device conducts, so its gate carries the same channel charge: x
* is pulled low under INP, and the mirror diode holds d high under INN.
.subckt lvlshift_inputs INP INN VDDD VSS
xinp VSS INP VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinn VDDD INN VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends lvlshift_inputs

* Tap k drives input INP of shifter k and INN of shifter k-1, as in vcoadc,
* and about 10 fF of wire to the shifter row as a kit MIM capacitor.
.subckt ring_shifter_load
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ VDDD VSS
xin0 T0 T1 VDDD VSS lvlshift_inputs
xin1 T1 T2 VDDD VSS lvlshift_inputs
xin2 T2 T3 VDDD VSS lvlshift_inputs
xin3 T3 T4 VDDD VSS lvlshift_inputs
xin4 T4 T5 VDDD VSS lvlshift_inputs
xin5 T5 T6 VDDD VSS lvlshift_inputs
xin6 T6 T7 VDDD VSS lvlshift_inputs
xin7 T7 T8 VDDD VSS lvlshift_inputs
xin8 T8 T9 VDDD VSS lvlshift_inputs
xin9 T9 T10 VDDD VSS lvlshift_inputs
xin10 T10 T11 VDDD VSS lvlshift_inputs
xin11 T11 T12 VDDD VSS lvlshift_inputs
xin12 T12 T13 VDDD VSS lvlshift_inputs
xin13 T13 T14 VDDD VSS lvlshift_inputs
xin14 T14 T15 VDDD VSS lvlshift_inputs
xin15 T15 T16 VDDD VSS lvlshift_inputs
xin16 T16 T17 VDDD VSS lvlshift_inputs
xin17 T17 T18 VDDD VSS lvlshift_inputs
xin18 T18 T19 VDDD VSS lvlshift_inputs
xin19 T19 T20 VDDD VSS lvlshift_inputs
xin20 T20 T0 VDDD VSS lvlshift_inputs

xwire0 T0 VSS cap_cmim w=2.6u l=2.6u
xwire1 T1 VSS cap_cmim w=2.6u l=2.6u
xwire2 T2 VSS cap_cmim w=2.6u l=2.6u
xwire3 T3 VSS cap_cmim w=2.6u l=2.6u
xwire4 T4 VSS cap_cmim w=2.6u l=2.6u
xwire5 T5 VSS cap_cmim w=2.6u l=2.6u
xwire6 T6 VSS cap_cmim w=2.6u l=2.6u
xwire7 T7 VSS cap_cmim w=2.6u l=2.6u
xwire8 T8 VSS cap_cmim w=2.6u l=2.6u
xwire9 T9 VSS cap_cmim w=2.6u l=2.6u
xwire10 T10 VSS cap_cmim w=2.6u l=2.6u
xwire11 T11 VSS cap_cmim w=2.6u l=2.6u
xwire12 T12 VSS cap_cmim w=2.6u l=2.6u
xwire13 T13 VSS cap_cmim w=2.6u l=2.6u
xwire14 T14 VSS cap_cmim w=2.6u l=2.6u
xwire15 T15 VSS cap_cmim w=2.6u l=2.6u
xwire16 T16 VSS cap_cmim w=2.6u l=2.6u
xwire17 T17 VSS cap_cmim w=2.6u l=2.6u
xwire18 T18 VSS cap_cmim w=2.6u l=2.6u
xwire19 T19 VSS cap_cmim w=2.6u l=2.6u
xwire20 T20 VSS cap_cmim w=2.6u l=2.6u
.ends ring_shifter_load
