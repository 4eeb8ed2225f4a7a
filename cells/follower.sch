v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The body is tied to the source, which needs an isolated p-well in layout. It removes the body effect from the tuning curve and keeps VGS near 0.25 V, which keeps the HR gate under the slow-corner ceiling.} -420 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M1 l=0.5u w=30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.2p ad=10.2p ps=61.36u pd=61.36u}
T {W/L of 60 carries 40 uA of HR ring current at a low VGS; 15 um2 of gate balances flicker against tunnelling current; two 15 um fingers as drawn in the common-centroid array} 60 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 20 60 0 0 {name=R1 w=0.5e-6 l=72e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
T {about 1 kOhm of degeneration, 40 mV at the HR current} 60 50 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l1 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l2 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l4 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 90 0 0 {name=l6 sig_type=std_logic lab=VRING}
C {devices/iopin.sym} -300 -150 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -300 -120 0 0 {name=p2 lab=G}
C {devices/opin.sym} -300 -90 0 0 {name=p3 lab=VRING}
C {devices/iopin.sym} -300 -60 0 0 {name=p4 lab=VSS}
