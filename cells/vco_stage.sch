v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {L = 0.5 um is the fastest length at the LP supply; shorter devices lose to threshold roll-up} -320 -250 0 0 0.3 0.3 {}
T {about 10 um2 of gate a stage sets flicker and a node near 150 fF with its shifter and wire} -320 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M2 l=0.5u w=13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.42p ad=4.42p ps=26.68u pd=26.68u}
T {twice the NMOS width to balance rise and fall} 60 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1 l=0.5u w=6.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.21p ad=2.21p ps=13.68u pd=13.68u}
T {LP rest near 2 MHz at 0.35 V of supply} 60 40 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l3 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l4 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 30 0 0 {name=l6 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 60 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 90 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -200 -150 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -200 -120 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 -90 0 0 {name=p3 lab=VRING}
C {devices/iopin.sym} -200 -60 0 0 {name=p4 lab=VSS}
