v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The LP level is the gate of a follower replica stacked on ring-stage replicas, fed by IREF alone.} -600 -620 0 0 0.3 0.3 {}
T {The stage replica alone would move nearly twice as far as the ring's thresholds, so the rppd shunt takes most of IREF} -600 -590 0 0 0.3 0.3 {}
T {at the typical and slow corners and leaves the stages to pull the level down at the fast corner.} -600 -560 0 0 0.3 0.3 {}
T {The HR step is fed from VDDA in HR mode, so it shrinks with the headroom at low supply and keeps the HR tap} -600 -530 0 0 0.3 0.3 {}
T {under 0.93 V at the slow corner, where a step fed by IREF would reach 1.1 V.} -600 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} -600 -370 0 0 {name=p2 lab=MODE}
C {devices/opin.sym} -600 -340 0 0 {name=p3 lab=BIAS}
C {devices/iopin.sym} -600 -310 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} -600 -280 0 0 {name=p5 lab=VDDD}
C {devices/iopin.sym} -600 -250 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1 l=0.5u w=30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.2p ad=10.2p ps=60.68u pd=60.68u}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l3 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l4 sig_type=std_logic lab=SR}
T {the follower's own device, so the replica's VGS tracks it} 70 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 20 -200 0 0 {name=R1 w=0.5e-6 l=72e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l6 sig_type=std_logic lab=VR}
T {the follower's rsil} 90 -210 0 0 0.25 0.25 {}
C {vco_stage.sym} 0 -20 0 0 {name=x1}
C {devices/lab_pin.sym} -40 -20 0 0 {name=l7 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 40 -20 0 1 {name=l8 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l9 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 0 10 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {vco_stage.sym} 160 -20 0 0 {name=x2}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l11 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 200 -20 0 1 {name=l12 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 160 -50 0 1 {name=l13 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 160 10 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {2 ring stages with input tied to output. With the shunt they put LP near 2 MHz at typical and above 1.6 MHz at both extremes} -40 40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 20 140 0 0 {name=R2 w=0.5e-6 l=1381.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 110 0 1 {name=l15 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 20 170 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {710 kOhm shunt} 90 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -380 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 680 -380 0 0 {name=l17 sig_type=std_logic lab=MODE_B}
C {devices/lab_pin.sym} 720 -410 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 720 -380 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l20 sig_type=std_logic lab=TOP}
T {HR-only switch, small beside the ladder} 770 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 720 -280 0 0 {name=R3 w=0.5e-6 l=1965.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -310 0 1 {name=l21 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l22 sig_type=std_logic lab=HR}
T {1010 kOhm upper ladder, which sets the HR tap near 0.86 V at typical} 790 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 720 -180 0 0 {name=R4 w=0.5e-6 l=1926.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l23 sig_type=std_logic lab=HR}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l24 sig_type=std_logic lab=IREF}
T {990 kOhm HR step. Half a megohm at the tap settles both gates to 1 mV within 16 us} 790 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 680 0 0 0 {name=l25 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l26 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 720 0 0 1 {name=l27 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 720 30 0 1 {name=l28 sig_type=std_logic lab=MODE_B}
T {minimum inverter} 770 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 680 100 0 0 {name=l29 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 720 70 0 1 {name=l30 sig_type=std_logic lab=MODE_B}
C {devices/lab_pin.sym} 720 100 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 130 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {minimum inverter} 770 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -380 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1180 -380 0 0 {name=l33 sig_type=std_logic lab=MODE_B}
C {devices/lab_pin.sym} 1220 -410 0 1 {name=l34 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1220 -380 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l36 sig_type=std_logic lab=BIAS}
T {LP tap switch. The NMOS passes the 0.2 V fast-corner level} 1270 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -280 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1180 -280 0 0 {name=l37 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1220 -310 0 1 {name=l38 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l40 sig_type=std_logic lab=IREF}
T {LP tap switch. The PMOS passes the 0.6 V slow-corner level} 1270 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -140 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1180 -140 0 0 {name=l41 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l42 sig_type=std_logic lab=HR}
C {devices/lab_pin.sym} 1220 -140 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -110 0 1 {name=l44 sig_type=std_logic lab=BIAS}
T {HR tap switch} 1270 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -40 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l45 sig_type=std_logic lab=MODE_B}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l46 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 1220 -40 0 1 {name=l47 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1220 -10 0 1 {name=l48 sig_type=std_logic lab=HR}
T {HR tap switch. The PMOS carries it near VDDA} 1270 -50 0 0 0.25 0.25 {}
