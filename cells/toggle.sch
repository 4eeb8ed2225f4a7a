v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring period counter on both edges of shifted tap 0} -200 -330 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -280 0 0 {name=p1 lab=PH}
C {devices/opin.sym} -200 -250 0 0 {name=p2 lab=R0}
C {devices/opin.sym} -200 -220 0 0 {name=p3 lab=R1}
C {devices/opin.sym} -200 -190 0 0 {name=p4 lab=F0}
C {devices/opin.sym} -200 -160 0 0 {name=p5 lab=F1}
C {devices/iopin.sym} -200 -130 0 0 {name=p6 lab=VDDD}
C {devices/iopin.sym} -200 -100 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_M1_0 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_M1_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_M1_2 sig_type=std_logic lab=ph_b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_M1_3 sig_type=std_logic lab=VDDD}
T {PMOS 1.5 times wider for equal edges, clocks the two copies} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -20 150 0 0 {name=l_M2_0 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 20 120 0 1 {name=l_M2_1 sig_type=std_logic lab=ph_b}
C {devices/lab_pin.sym} 20 180 0 1 {name=l_M2_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 150 0 1 {name=l_M2_3 sig_type=std_logic lab=VSS}
T {PMOS 1.5 times wider for equal edges, clocks the two copies} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M3 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.0748p ad=0.0748p ps=1.12u pd=1.12u}
C {devices/lab_pin.sym} -20 300 0 0 {name=l_M3_0 sig_type=std_logic lab=R0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l_M3_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 20 330 0 1 {name=l_M3_2 sig_type=std_logic lab=r0_b}
C {devices/lab_pin.sym} 20 300 0 1 {name=l_M3_3 sig_type=std_logic lab=VDDD}
T {near minimum, one flip-flop input to drive} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -20 450 0 0 {name=l_M4_0 sig_type=std_logic lab=R0}
C {devices/lab_pin.sym} 20 420 0 1 {name=l_M4_1 sig_type=std_logic lab=r0_b}
C {devices/lab_pin.sym} 20 480 0 1 {name=l_M4_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 450 0 1 {name=l_M4_3 sig_type=std_logic lab=VSS}
T {minimum} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M5 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.0748p ad=0.0748p ps=1.12u pd=1.12u}
C {devices/lab_pin.sym} -20 600 0 0 {name=l_M5_0 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l_M5_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 20 630 0 1 {name=l_M5_2 sig_type=std_logic lab=r1_b}
C {devices/lab_pin.sym} 20 600 0 1 {name=l_M5_3 sig_type=std_logic lab=VDDD}
T {near minimum, one flip-flop input to drive} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -20 750 0 0 {name=l_M6_0 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 20 720 0 1 {name=l_M6_1 sig_type=std_logic lab=r1_b}
C {devices/lab_pin.sym} 20 780 0 1 {name=l_M6_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 750 0 1 {name=l_M6_3 sig_type=std_logic lab=VSS}
T {minimum} 60 740 0 0 0.2 0.2 {}
C {sampler.sym} 900 0 0 0 {name=x1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l_x1_0 sig_type=std_logic lab=r0_b}
C {devices/lab_pin.sym} 820 20 0 0 {name=l_x1_1 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 980 40 0 1 {name=l_x1_2 sig_type=std_logic lab=R0}
C {devices/lab_pin.sym} 820 60 0 0 {name=l_x1_3 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 820 80 0 0 {name=l_x1_4 sig_type=std_logic lab=VSS}
C {sampler.sym} 900 200 0 0 {name=x2}
C {devices/lab_pin.sym} 820 200 0 0 {name=l_x2_0 sig_type=std_logic lab=r1_b}
C {devices/lab_pin.sym} 820 220 0 0 {name=l_x2_1 sig_type=std_logic lab=R0}
C {devices/lab_pin.sym} 980 240 0 1 {name=l_x2_2 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 820 260 0 0 {name=l_x2_3 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 820 280 0 0 {name=l_x2_4 sig_type=std_logic lab=VSS}
C {sampler.sym} 900 400 0 0 {name=x3}
C {devices/lab_pin.sym} 820 400 0 0 {name=l_x3_0 sig_type=std_logic lab=R0}
C {devices/lab_pin.sym} 820 420 0 0 {name=l_x3_1 sig_type=std_logic lab=ph_b}
C {devices/lab_pin.sym} 980 440 0 1 {name=l_x3_2 sig_type=std_logic lab=F0}
C {devices/lab_pin.sym} 820 460 0 0 {name=l_x3_3 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 820 480 0 0 {name=l_x3_4 sig_type=std_logic lab=VSS}
C {sampler.sym} 900 600 0 0 {name=x4}
C {devices/lab_pin.sym} 820 600 0 0 {name=l_x4_0 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 820 620 0 0 {name=l_x4_1 sig_type=std_logic lab=ph_b}
C {devices/lab_pin.sym} 980 640 0 1 {name=l_x4_2 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 820 660 0 0 {name=l_x4_3 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 820 680 0 0 {name=l_x4_4 sig_type=std_logic lab=VSS}
T {R0 and R1 count rising edges of PH, and F0 and F1 copy them on its falling edges} 800 -100 0 0 0.2 0.2 {}
