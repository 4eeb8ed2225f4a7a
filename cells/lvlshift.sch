v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tap-to-VDDD shifter with one input pair steered between a set and a reset mirror comparator} -200 -330 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -280 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -200 -250 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -200 -220 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -200 -190 0 0 {name=p4 lab=VDDD}
C {devices/iopin.sym} -200 -160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_M1_0 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_M1_1 sig_type=std_logic lab=p_drain}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_M1_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_M1_3 sig_type=std_logic lab=VSS}
T {L = 0.5 um has the lowest threshold, and 2 um sets the LP speed at about 4 fF} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} -20 150 0 0 {name=l_M2_0 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 20 120 0 1 {name=l_M2_1 sig_type=std_logic lab=n_drain}
C {devices/lab_pin.sym} 20 180 0 1 {name=l_M2_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 150 0 1 {name=l_M2_3 sig_type=std_logic lab=VSS}
T {as M1, one pair shared by both comparators keeps their thresholds equal} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} -20 300 0 0 {name=l_M3_0 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 20 270 0 1 {name=l_M3_1 sig_type=std_logic lab=set_diode}
C {devices/lab_pin.sym} 20 330 0 1 {name=l_M3_2 sig_type=std_logic lab=p_drain}
C {devices/lab_pin.sym} 20 300 0 1 {name=l_M3_3 sig_type=std_logic lab=VSS}
T {0.5 um switch, small drop at the HR current} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} -20 450 0 0 {name=l_M4_0 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 20 420 0 1 {name=l_M4_1 sig_type=std_logic lab=reset_node}
C {devices/lab_pin.sym} 20 480 0 1 {name=l_M4_2 sig_type=std_logic lab=p_drain}
C {devices/lab_pin.sym} 20 450 0 1 {name=l_M4_3 sig_type=std_logic lab=VSS}
T {as M3, INP holds the reset node down once set} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} -20 600 0 0 {name=l_M5_0 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 20 570 0 1 {name=l_M5_1 sig_type=std_logic lab=reset_diode}
C {devices/lab_pin.sym} 20 630 0 1 {name=l_M5_2 sig_type=std_logic lab=n_drain}
C {devices/lab_pin.sym} 20 600 0 1 {name=l_M5_3 sig_type=std_logic lab=VSS}
T {as M3, INN feeds the reset mirror once set} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} -20 750 0 0 {name=l_M6_0 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 20 720 0 1 {name=l_M6_1 sig_type=std_logic lab=set_node}
C {devices/lab_pin.sym} 20 780 0 1 {name=l_M6_2 sig_type=std_logic lab=n_drain}
C {devices/lab_pin.sym} 20 750 0 1 {name=l_M6_3 sig_type=std_logic lab=VSS}
T {as M3, INN holds the set node down until set} 60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M7 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 880 0 0 0 {name=l_M7_0 sig_type=std_logic lab=set_diode}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l_M7_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 920 30 0 1 {name=l_M7_2 sig_type=std_logic lab=set_diode}
C {devices/lab_pin.sym} 920 0 0 1 {name=l_M7_3 sig_type=std_logic lab=VDDD}
T {L = 0.25 um for mirror matching, W for 40 uA at the fast corner} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 150 0 0 {name=M8 l=0.25u w=0.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1224p ad=0.1224p ps=1.4u pd=1.4u}
C {devices/lab_pin.sym} 880 150 0 0 {name=l_M8_0 sig_type=std_logic lab=set_diode}
C {devices/lab_pin.sym} 920 120 0 1 {name=l_M8_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 920 180 0 1 {name=l_M8_2 sig_type=std_logic lab=set_node}
C {devices/lab_pin.sym} 920 150 0 1 {name=l_M8_3 sig_type=std_logic lab=VDDD}
T {gain 0.6, so each side fires only at 1.7 times the other input current} 960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M9 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 880 300 0 0 {name=l_M9_0 sig_type=std_logic lab=reset_diode}
C {devices/lab_pin.sym} 920 270 0 1 {name=l_M9_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 920 330 0 1 {name=l_M9_2 sig_type=std_logic lab=reset_diode}
C {devices/lab_pin.sym} 920 300 0 1 {name=l_M9_3 sig_type=std_logic lab=VDDD}
T {as M7, reset mirror diode} 960 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 450 0 0 {name=M10 l=0.25u w=0.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.1224p ad=0.1224p ps=1.4u pd=1.4u}
C {devices/lab_pin.sym} 880 450 0 0 {name=l_M10_0 sig_type=std_logic lab=reset_diode}
C {devices/lab_pin.sym} 920 420 0 1 {name=l_M10_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 920 480 0 1 {name=l_M10_2 sig_type=std_logic lab=reset_node}
C {devices/lab_pin.sym} 920 450 0 1 {name=l_M10_3 sig_type=std_logic lab=VDDD}
T {as M8, gain 0.6} 960 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 880 600 0 0 {name=l_M11_0 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 920 570 0 1 {name=l_M11_1 sig_type=std_logic lab=set_node}
C {devices/lab_pin.sym} 920 630 0 1 {name=l_M11_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 600 0 1 {name=l_M11_3 sig_type=std_logic lab=VSS}
T {minimum, clears the set node once set} 960 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 880 750 0 0 {name=l_M12_0 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 920 720 0 1 {name=l_M12_1 sig_type=std_logic lab=reset_node}
C {devices/lab_pin.sym} 920 780 0 1 {name=l_M12_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 750 0 1 {name=l_M12_3 sig_type=std_logic lab=VSS}
T {minimum, clears the reset node once reset} 960 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M13 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l_M13_0 sig_type=std_logic lab=set_node}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l_M13_1 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l_M13_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l_M13_3 sig_type=std_logic lab=VSS}
T {L = 0.5 um flips the latch from a node near 0.5 V} 1860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 0 {name=M14 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l_M14_0 sig_type=std_logic lab=reset_node}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l_M14_1 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l_M14_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l_M14_3 sig_type=std_logic lab=VSS}
T {as M13, reset side} 1860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=M15 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l_M15_0 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l_M15_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l_M15_2 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l_M15_3 sig_type=std_logic lab=VDDD}
T {long and narrow, so that M13 wins at the slow corner} 1860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 450 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l_M16_0 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l_M16_1 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l_M16_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l_M16_3 sig_type=std_logic lab=VSS}
T {minimum keeper} 1860 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=M17 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l_M17_0 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l_M17_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l_M17_2 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l_M17_3 sig_type=std_logic lab=VDDD}
T {as M15, and its slow rise offsets the later tap of the fall} 1860 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 750 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l_M18_0 sig_type=std_logic lab=state_b}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l_M18_1 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l_M18_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l_M18_3 sig_type=std_logic lab=VSS}
T {minimum keeper} 1860 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=M19 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l_M19_0 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l_M19_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l_M19_2 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l_M19_3 sig_type=std_logic lab=VDDD}
T {small, loads the latch lightly} 2760 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 150 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 2680 150 0 0 {name=l_M20_0 sig_type=std_logic lab=state}
C {devices/lab_pin.sym} 2720 120 0 1 {name=l_M20_1 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 2720 180 0 1 {name=l_M20_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 150 0 1 {name=l_M20_3 sig_type=std_logic lab=VSS}
T {small, loads the latch lightly} 2760 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 300 0 0 {name=M21 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l_M21_0 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 2720 270 0 1 {name=l_M21_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 2720 330 0 1 {name=l_M21_2 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2720 300 0 1 {name=l_M21_3 sig_type=std_logic lab=VDDD}
T {drives a sampler and 5 fF of wire in 0.1 ns} 2760 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 450 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2680 450 0 0 {name=l_M22_0 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 2720 420 0 1 {name=l_M22_1 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2720 480 0 1 {name=l_M22_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 450 0 1 {name=l_M22_3 sig_type=std_logic lab=VSS}
T {drives a sampler and 5 fF of wire in 0.1 ns} 2760 440 0 0 0.2 0.2 {}
