v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mirror comparator from tap k and tap k+1, then an inverter. Both edges of x come from input devices, and nothing latches.} -200 -330 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -280 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -200 -250 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -200 -220 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -200 -190 0 0 {name=p4 lab=VDDD}
C {devices/iopin.sym} -200 -160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_M1_0 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_M1_1 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_M1_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_M1_3 sig_type=std_logic lab=VSS}
T {pulls x down; W/L 0.3 matches the mirrored INN branch, so x trips where the taps cross} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -20 150 0 0 {name=l_M2_0 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 20 120 0 1 {name=l_M2_1 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 180 0 1 {name=l_M2_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 150 0 1 {name=l_M2_3 sig_type=std_logic lab=VSS}
T {long, so the branch that holds x high draws little from VDDD} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 880 0 0 0 {name=l_M3_0 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l_M3_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 920 30 0 1 {name=l_M3_2 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 920 0 0 1 {name=l_M3_3 sig_type=std_logic lab=VDDD}
T {mirror diode, small so that node d stays light} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 150 0 0 {name=M4 l=1u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {devices/lab_pin.sym} 880 150 0 0 {name=l_M4_0 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 920 120 0 1 {name=l_M4_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 920 180 0 1 {name=l_M4_2 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 920 150 0 1 {name=l_M4_3 sig_type=std_logic lab=VDDD}
T {eight times M3, so x rises as fast as M1 pulls it down} 960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l_M5_0 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l_M5_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l_M5_2 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l_M5_3 sig_type=std_logic lab=VDDD}
T {drives the flip-flop pin and 5 fF of wire well under a tap delay} 1860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l_M6_0 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l_M6_1 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l_M6_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l_M6_3 sig_type=std_logic lab=VSS}
T {minimum, loads x lightly} 1860 140 0 0 0.2 0.2 {}
