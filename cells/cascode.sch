v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LP drain cascode of one follower, and its HR bypass} -420 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M1 l=0.5u w=30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.2p ad=10.2p ps=61.36u pd=61.36u}
T {a copy of the follower with its body on its source, so at the same current it takes the same VGS and leaves the follower's drain VCASC less the gate level above its source. In LP that keeps the follower's drain-gate overlap tunnelling, -120 pA at ff 85 C with the drain on VDDA, under a pA} 60 -120 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l1 sig_type=std_logic lab=VCASC}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l2 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l3 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l4 sig_type=std_logic lab=D}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M2 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
T {HR bypass, on while BYPASS_B is low, about 30 mV at 40 uA. In HR the drain overlap current cancels part of the channel tunnelling current, so a lower drain would raise the net HR gate current} 60 60 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=BYPASS_B}
C {devices/lab_pin.sym} 20 70 0 0 {name=l6 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 100 0 0 {name=l7 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 130 0 0 {name=l8 sig_type=std_logic lab=D}
C {devices/iopin.sym} -300 -150 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 -120 0 0 {name=p2 lab=D}
C {devices/ipin.sym} -300 -90 0 0 {name=p3 lab=VCASC}
C {devices/ipin.sym} -300 -60 0 0 {name=p4 lab=BYPASS_B}
