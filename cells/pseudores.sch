v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Both hold devices are PMOS in one n-well tied to BIAS, with their gates on PRBIAS, which biasgen keeps a fixed} -600 -580 0 0 0.3 0.3 {}
T {source-gate voltage below BIAS. Each passes its set current from BIAS to GATE and an exponentially growing} -600 -550 0 0 0.3 0.3 {}
T {current from GATE to BIAS. LP adds the second device through a switch that MODE opens in HR.} -600 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=BIAS}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=GATE}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=PRBIAS}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=SETTLE}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=MODE}
C {devices/iopin.sym} -600 -250 0 0 {name=p6 lab=VDDD}
C {devices/iopin.sym} -600 -220 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=240u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 sig_type=std_logic lab=PRBIAS}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l2 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l3 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l4 sig_type=std_logic lab=GATE}
T {HR hold, about 1.8 pA set. It carries the +1.2 pA at typical and the -3.5 pA at ff 85 C within 32 mV, and more current would add to the HR noise. The length keeps its zero-bias leakage at ff 85 C under the set current, and twice the width and length of a 0.15/100 um device cut the hold-mismatch offset of the HR gates from 5.8 to 1.9 LSB (3 sigma, typ)} 70 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=M2 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l5 sig_type=std_logic lab=PRBIAS}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l6 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l7 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 sig_type=std_logic lab=GATE}
T {LP hold, about twice M1's set current. With the followers' LP drain cascode the gate current is under 1 pA at every corner, and at ff 85 C the node's own -7 pA leakage sets the LP drop} 70 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l9 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l10 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l11 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l12 sig_type=std_logic lab=LP}
T {LP switch on the BIAS side, so no junction of it sits on GATE. It passes the 0.23 V fast-corner LP level} 70 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -20 60 0 0 {name=l13 sig_type=std_logic lab=SETTLE}
C {devices/lab_pin.sym} 20 30 0 1 {name=l14 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 20 60 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 90 0 1 {name=l16 sig_type=std_logic lab=GATE}
T {passes the LP level at ss -40 C with the PMOS, which a minimum device did not within 16 LP clocks} 70 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} -20 180 0 0 {name=l17 sig_type=std_logic lab=SETTLE_B}
C {devices/lab_pin.sym} 20 150 0 1 {name=l18 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 20 180 0 1 {name=l19 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 20 210 0 1 {name=l20 sig_type=std_logic lab=BIAS}
T {passes the HR level, and the LP level at slow where the NMOS is nearly off} 70 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l21 sig_type=std_logic lab=SETTLE}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l22 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l23 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l24 sig_type=std_logic lab=SETTLE_B}
T {minimum inverter} 870 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l25 sig_type=std_logic lab=SETTLE}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l26 sig_type=std_logic lab=SETTLE_B}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {minimum inverter} 870 -210 0 0 0.25 0.25 {}
