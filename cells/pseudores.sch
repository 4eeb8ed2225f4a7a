v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The three PMOS on GATE share one n-well tied to BIAS, so each of their junctions on GATE sits within the pair's drop of zero bias.} -600 -520 0 0 0.3 0.3 {}
T {Their leakage spreads far more over corners than the follower's tunnelling, so the pair is sized at typical and at ff 85 C.} -600 -490 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=BIAS}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=GATE}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=SETTLE}
C {devices/iopin.sym} -600 -310 0 0 {name=p4 lab=VDDD}
C {devices/iopin.sym} -600 -280 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=7u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l2 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l3 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l4 sig_type=std_logic lab=GATE}
T {feeds the HR gate current of about 1 pA at typical, and is kept weak because its noise adds to the follower's} 70 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=M2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l5 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l6 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l7 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 sig_type=std_logic lab=BIAS}
T {drains the LP gate current of 5 pA at typical and 140 pA at ff 85 C within 50 mV. The long channel narrows its spread over corners} 70 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l9 sig_type=std_logic lab=SETTLE}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l10 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l12 sig_type=std_logic lab=GATE}
T {passes the LP level at ss -40 C with the PMOS, which a minimum device did not within 16 LP clocks} 70 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} -20 80 0 0 {name=l13 sig_type=std_logic lab=SETTLE_B}
C {devices/lab_pin.sym} 20 50 0 1 {name=l14 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 20 80 0 1 {name=l15 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 20 110 0 1 {name=l16 sig_type=std_logic lab=BIAS}
T {passes the HR level, and the LP level at slow where the NMOS is nearly off} 70 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l17 sig_type=std_logic lab=SETTLE}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l18 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l19 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l20 sig_type=std_logic lab=SETTLE_B}
T {minimum inverter} 570 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l21 sig_type=std_logic lab=SETTLE}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l22 sig_type=std_logic lab=SETTLE_B}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {minimum inverter} 570 -210 0 0 0.25 0.25 {}
