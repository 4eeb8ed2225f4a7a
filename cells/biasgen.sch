v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The LP level is the gate of a follower replica stacked on a replica load, fed by a copy of IREF.} -600 -620 0 0 0.3 0.3 {}
T {The replica's load is two MOS stacks at the stage's length and a high current density, so the level tracks the ring's} -600 -590 0 0 0.3 0.3 {}
T {thresholds and no resistor spread enters it. A shunted stage replica set the level by an rppd's ratio to IREF.} -600 -560 0 0 0.3 0.3 {}
T {The HR level is a ladder from VDDA onto an HR replica of stages and a shunt, both switched on in HR only, so it draws} -600 -530 0 0 0.3 0.3 {}
T {nothing in LP and still tracks the thresholds. Its 30 to 50 kOhm source settles both gates in 3 us, and IREF no longer} -600 -500 0 0 0.3 0.3 {}
T {carries ladder current, so the LP node and the mirror's headroom stay as in LP.} -600 -470 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} -600 -370 0 0 {name=p2 lab=MODE}
C {devices/opin.sym} -600 -340 0 0 {name=p3 lab=BIAS}
C {devices/iopin.sym} -600 -310 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} -600 -280 0 0 {name=p5 lab=VDDD}
C {devices/iopin.sym} -600 -250 0 0 {name=p6 lab=VSS}
C {devices/opin.sym} -600 -220 0 0 {name=p7 lab=PRBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1 l=0.5u w=30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.2p ad=10.2p ps=61.36u pd=61.36u}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 sig_type=std_logic lab=LPREF}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l2 sig_type=std_logic lab=LPREF}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l3 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l4 sig_type=std_logic lab=SR}
T {the follower's own device, so the replica's VGS tracks it} 70 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 20 -200 0 0 {name=R1 w=0.5e-6 l=72e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l6 sig_type=std_logic lab=VR}
T {the follower's rsil} 90 -210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M20 l=0.5u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l97 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l98 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l100 sig_type=std_logic lab=NS1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M21 l=0.5u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -20 40 0 0 {name=l101 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 20 10 0 1 {name=l102 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 20 40 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 70 0 1 {name=l104 sig_type=std_logic lab=NS2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M22 l=0.5u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -20 140 0 0 {name=l105 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 20 110 0 1 {name=l106 sig_type=std_logic lab=NS2}
C {devices/lab_pin.sym} 20 140 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 170 0 1 {name=l108 sig_type=std_logic lab=NS3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M23 l=0.5u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -20 240 0 0 {name=l109 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 20 210 0 1 {name=l110 sig_type=std_logic lab=NS3}
C {devices/lab_pin.sym} 20 240 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 270 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {NMOS stack, four in series of four 0.15/0.5 um units, which acts as one unit at the stage's length and takes most of IREF.} 90 -70 0 0 0.25 0.25 {}
T {At that density its VGS moves with corner and temperature as the ring's supply must. A 1/0.5 um device at the same current} 90 -50 0 0 0.25 0.25 {}
T {let the slow rings fall to 0.5 MHz. Sixteen units average the mismatch of a minimum device} 90 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=M24 l=0.5u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l114 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l115 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l116 sig_type=std_logic lab=PS1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 40 0 0 {name=M25 l=0.5u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 280 40 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 10 0 1 {name=l118 sig_type=std_logic lab=PS1}
C {devices/lab_pin.sym} 320 40 0 1 {name=l119 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 320 70 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {PMOS stack, two in series of two 0.3/0.5 um units, gates at VSS. It takes 7 to 17% of IREF and brings the PMOS} 390 -70 0 0 0.25 0.25 {}
T {threshold into the level, which holds the slow corner near the typical rate} 390 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -380 0 0 {name=M2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 680 -380 0 0 {name=l17 sig_type=std_logic lab=MODE_B}
C {devices/lab_pin.sym} 720 -410 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 720 -380 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l20 sig_type=std_logic lab=TOP}
T {HR-only switch, about 2 kOhm beside the ladder. L = 0.3 um cuts its LP leakage to 2 nA at ff 85 C} 770 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 720 -280 0 0 {name=R3 w=0.5e-6 l=114e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -310 0 1 {name=l21 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l22 sig_type=std_logic lab=HR}
T {59 kOhm upper ladder. With the lower one it sets the HR tap near 0.87 V at typical and 0.90 V at slow} 790 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 720 -180 0 0 {name=R4 w=0.5e-6 l=86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l23 sig_type=std_logic lab=HR}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l24 sig_type=std_logic lab=HN}
T {45 kOhm lower ladder onto the HR replica} 790 -190 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 1220 -410 0 1 {name=l34 sig_type=std_logic lab=LPREF}
C {devices/lab_pin.sym} 1220 -380 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l36 sig_type=std_logic lab=BIAS}
T {LP tap switch. The NMOS passes the 0.2 V fast-corner level} 1270 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -280 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1180 -280 0 0 {name=l37 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 1220 -310 0 1 {name=l38 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l40 sig_type=std_logic lab=LPREF}
T {LP tap switch. The PMOS passes the 0.6 V slow-corner level} 1270 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -40 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l45 sig_type=std_logic lab=MODE_B}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l46 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 1220 -40 0 1 {name=l47 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1220 -10 0 1 {name=l48 sig_type=std_logic lab=HR}
T {HR tap switch, a few kOhm in series with the ladder. An NMOS beside it is left out because it would leak} 1270 -50 0 0 0.25 0.25 {}
T {the LP level into the idle ladder, which sits near 0 V in LP} 1270 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -380 0 0 {name=M9 l=0.5u w=30u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.2p ad=10.2p ps=61.36u pd=61.36u}
C {devices/lab_pin.sym} 1680 -380 0 0 {name=l49 sig_type=std_logic lab=HN}
C {devices/lab_pin.sym} 1720 -410 0 1 {name=l50 sig_type=std_logic lab=HN}
C {devices/lab_pin.sym} 1720 -380 0 1 {name=l51 sig_type=std_logic lab=HS}
C {devices/lab_pin.sym} 1720 -350 0 1 {name=l52 sig_type=std_logic lab=HS}
T {HR replica, four follower replicas with their rsil over eight ring stages in parallel, on a shunt of its own. The ladder gives it 3 to 10 uA} 1640 -480 0 0 0.25 0.25 {}
T {in HR, so the HR tap tracks the thresholds} 1640 -460 0 0 0.25 0.25 {}
T {four follower replicas} 1770 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 1720 -280 0 0 {name=R5 w=0.5e-6 l=72e-6 model=rsil body=VSS spiceprefix=X b=0 m=4}
C {devices/lab_pin.sym} 1720 -310 0 1 {name=l53 sig_type=std_logic lab=HS}
C {devices/lab_pin.sym} 1720 -250 0 1 {name=l54 sig_type=std_logic lab=HV}
T {four follower rsil} 1790 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -180 0 0 {name=M10 l=0.5u w=13u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.42p ad=4.42p ps=26.68u pd=26.68u}
C {devices/lab_pin.sym} 1680 -180 0 0 {name=l55 sig_type=std_logic lab=HT}
C {devices/lab_pin.sym} 1720 -210 0 1 {name=l56 sig_type=std_logic lab=HV}
C {devices/lab_pin.sym} 1720 -180 0 1 {name=l57 sig_type=std_logic lab=HV}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l58 sig_type=std_logic lab=HT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -80 0 0 {name=M11 l=0.5u w=6.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.21p ad=2.21p ps=13.68u pd=13.68u}
C {devices/lab_pin.sym} 1680 -80 0 0 {name=l59 sig_type=std_logic lab=HT}
C {devices/lab_pin.sym} 1720 -110 0 1 {name=l60 sig_type=std_logic lab=HT}
C {devices/lab_pin.sym} 1720 -80 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -50 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {eight ring stages with input tied to output, drawn as two devices with m = 8 to keep simulation cheap} 1770 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1720 40 0 0 {name=R6 w=0.5e-6 l=345.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1720 10 0 1 {name=l63 sig_type=std_logic lab=HV}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {180 kOhm shunt, set with the ladder for the HR tap} 1790 30 0 0 0.25 0.25 {}
T {IREF now ends in two stacked NMOS diodes, so the pseudo-resistors' line can take a fixed fraction of it. The LP replica gets} 2200 -620 0 0 0.3 0.3 {}
T {IREF back through a cascoded NMOS copy and a 1:2 PMOS mirror, which cost 260 nA from VDDA.} 2200 -590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -460 0 0 {name=M12 l=20u w=0.5u ng=1 m=25 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2280 -460 0 0 {name=l65 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 2320 -490 0 1 {name=l66 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 2320 -460 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {IREF diode, 20 nA a unit. The narrow long unit keeps the diode saturated at ff 85 C, where 1/2 um units sat at 66 mV in triode and their copies ran high} 2370 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -580 0 0 {name=M18 l=20u w=0.5u ng=1 m=25 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2280 -580 0 0 {name=l69 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2320 -610 0 1 {name=l70 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2320 -580 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 -550 0 1 {name=l72 sig_type=std_logic lab=NGATE}
T {second diode, the cascode's gate} 2370 -590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -340 0 0 {name=M13 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2280 -340 0 0 {name=l73 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 2320 -370 0 1 {name=l74 sig_type=std_logic lab=PRBIAS}
C {devices/lab_pin.sym} 2320 -340 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 -310 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {20 nA for the line replica, not cascoded, so it stays saturated at the 0.19 V that the line reaches at ff 85 C in LP} 2370 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -220 0 0 {name=M14 l=20u w=0.5u ng=1 m=13 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2280 -220 0 0 {name=l77 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 2320 -250 0 1 {name=l78 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 2320 -220 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 -190 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {260 nA into the PMOS mirror, so its gate line (about 2 pF) reaches its level within the 16 LP clocks of SETTLE after power-up} 2370 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -220 0 0 {name=M19 l=20u w=0.5u ng=1 m=13 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2680 -220 0 0 {name=l81 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2720 -250 0 1 {name=l82 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2720 -220 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 -190 0 1 {name=l84 sig_type=std_logic lab=PC}
T {cascode, so M14 sees the diode's drain voltage. Without it M14 ran 12% high at VDDA = 1.2 V and the LP level followed VDDA} 2770 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -100 0 0 {name=M15 l=20u w=0.5u ng=1 m=13 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l85 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l86 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l87 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l88 sig_type=std_logic lab=PD}
T {PMOS mirror input, the same unit as the NMOS for the same reason} 2370 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 20 0 0 {name=M16 l=20u w=0.5u ng=1 m=26 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2280 20 0 0 {name=l89 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2320 -10 0 1 {name=l90 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2320 20 0 1 {name=l91 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2320 50 0 1 {name=l92 sig_type=std_logic lab=LPREF}
T {IREF into the LP replica, as the IREF pin gave it before. The 26th unit returns the 20 nA that the line replica draws from BIAS in LP} 2370 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 140 0 0 {name=M17 l=2u w=0.15u ng=1 m=300 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 2280 140 0 0 {name=l93 sig_type=std_logic lab=PRBIAS}
C {devices/lab_pin.sym} 2320 110 0 1 {name=l94 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 2320 140 0 1 {name=l95 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l96 sig_type=std_logic lab=PRBIAS}
T {line replica, 300 devices of 0.15/2 um, so the 20 nA gives the 0.3/240 um HR hold about 1.8 pA. The hold then passes 1.85, 3.0 and 5.4 pA at typ, slow and fast, since the narrow long hold and the short replica part with temperature and process. Its gate charge sits on BIAS, so the line follows a mode change within microseconds} 2370 130 0 0 0.25 0.25 {}
C {devices/opin.sym} -600 -190 0 0 {name=p8 lab=VCASC}
C {devices/opin.sym} -600 -160 0 0 {name=p9 lab=BYPASS_B}
T {The followers' LP cascode line is a PMOS source follower on the LP replica's gate, so it sits a fixed VSG above} 2200 280 0 0 0.3 0.3 {}
T {the LP level, draws nothing from BIAS and does not depend on the mode.} 2200 310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 400 0 0 {name=M26 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {20 nA into the cascode line. At slow it leaves saturation, and the line then sits near VDDA, which still leaves the followers 0.3 V of drain-source voltage} 2370 390 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l200 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2320 370 0 1 {name=l201 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2320 400 0 1 {name=l202 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l203 sig_type=std_logic lab=VCASC}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 520 0 0 {name=M27 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {level shift, n-well on its source. Its VSG at 20 nA (0.29, 0.39 and 0.19 V at typ, slow and fast) keeps the followers' drain-source voltage above 4 kT/q at 85 C} 2370 510 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 2280 520 0 0 {name=l204 sig_type=std_logic lab=LPREF}
C {devices/lab_pin.sym} 2320 490 0 1 {name=l205 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 2320 520 0 1 {name=l206 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 2320 550 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 240 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {inverter on VDDA for the followers' HR bypass, so BYPASS_B reaches VDDA in LP whatever VDDD is} 770 230 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 680 240 0 0 {name=l208 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 720 210 0 1 {name=l209 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 720 240 0 1 {name=l210 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 720 270 0 1 {name=l211 sig_type=std_logic lab=BYPASS_B}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 340 0 0 {name=M29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 680 340 0 0 {name=l212 sig_type=std_logic lab=MODE}
C {devices/lab_pin.sym} 720 310 0 1 {name=l213 sig_type=std_logic lab=BYPASS_B}
C {devices/lab_pin.sym} 720 340 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 370 0 1 {name=l215 sig_type=std_logic lab=VSS}
