v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {21 stages, so 42 phase states a period; tap k is driven from tap k-1} -400 -200 0 0 0.3 0.3 {}
C {vco_stage.sym} 0 0 0 0 {name=x0}
C {devices/lab_pin.sym} -40 0 0 0 {name=li0 sig_type=std_logic lab=T20}
C {devices/lab_pin.sym} 40 0 0 1 {name=lo0 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 0 -30 0 0 {name=lv0 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 0 30 0 0 {name=lg0 sig_type=std_logic lab=VSS}
C {vco_stage.sym} 200 0 0 0 {name=x1}
C {devices/lab_pin.sym} 160 0 0 0 {name=li1 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 240 0 0 1 {name=lo1 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=lv1 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 200 30 0 0 {name=lg1 sig_type=std_logic lab=VSS}
C {vco_stage.sym} 400 0 0 0 {name=x2}
C {devices/lab_pin.sym} 360 0 0 0 {name=li2 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 440 0 0 1 {name=lo2 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 400 -30 0 0 {name=lv2 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 400 30 0 0 {name=lg2 sig_type=std_logic lab=VSS}
C {vco_stage.sym} 600 0 0 0 {name=x3}
C {devices/lab_pin.sym} 560 0 0 0 {name=li3 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 640 0 0 1 {name=lo3 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 600 -30 0 0 {name=lv3 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 600 30 0 0 {name=lg3 sig_type=std_logic lab=VSS}
C {vco_stage.sym} 800 0 0 0 {name=x4}
C {devices/lab_pin.sym} 760 0 0 0 {name=li4 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 840 0 0 1 {name=lo4 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 800 -30 0 0 {name=lv4 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 800 30 0 0 {name=lg4 sig_type=std_logic lab=VSS}
C {vco_stage.sym} 1000 0 0 0 {name=x5}
C {devices/lab_pin.sym} 960 0 0 0 {name=li5 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 1040 0 0 1 {name=lo5 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=lv5 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 1000 30 0 0 {name=lg5 sig_type=std_logic lab=VSS}
C {vco_stage.sym} 1200 0 0 0 {name=x6}
C {devices/lab_pin.sym} 1160 0 0 0 {name=li6 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 1240 0 0 1 {name=lo6 sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=lv6 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 1200 30 0 0 {name=lg6 sig_type=std_logic lab=VSS}
C {vco_stage.sym} 0 150 0 0 {name=x7}
C {devices/lab_pin.sym} -40 150 0 0 {name=li7 sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} 40 150 0 1 {name=lo7 sig_type=std_logic lab=T7}
C {devices/lab_pin.sym} 0 120 0 0 {name=lv7 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 0 180 0 0 {name=lg7 sig_type=std_logic lab=VSS}
C {vco_stage.sym} 200 150 0 0 {name=x8}
C {devices/lab_pin.sym} 160 150 0 0 {name=li8 sig_type=std_logic lab=T7}
C {devices/lab_pin.sym} 240 150 0 1 {name=lo8 sig_type=std_logic lab=T8}
C {devices/lab_pin.sym} 200 120 0 0 {name=lv8 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 200 180 0 0 {name=lg8 sig_type=std_logic lab=VSS}
C {vco_stage.sym} 400 150 0 0 {name=x9}
C {devices/lab_pin.sym} 360 150 0 0 {name=li9 sig_type=std_logic lab=T8}
C {devices/lab_pin.sym} 440 150 0 1 {name=lo9 sig_type=std_logic lab=T9}
C {devices/lab_pin.sym} 400 120 0 0 {name=lv9 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 400 180 0 0 {name=lg9 sig_type=std_logic lab=VSS}
C {vco_stage.sym} 600 150 0 0 {name=x10}
C {devices/lab_pin.sym} 560 150 0 0 {name=li10 sig_type=std_logic lab=T9}
C {devices/lab_pin.sym} 640 150 0 1 {name=lo10 sig_type=std_logic lab=T10}
C {devices/lab_pin.sym} 600 120 0 0 {name=lv10 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 600 180 0 0 {name=lg10 sig_type=std_logic lab=VSS}
C {vco_stage.sym} 800 150 0 0 {name=x11}
C {devices/lab_pin.sym} 760 150 0 0 {name=li11 sig_type=std_logic lab=T10}
C {devices/lab_pin.sym} 840 150 0 1 {name=lo11 sig_type=std_logic lab=T11}
C {devices/lab_pin.sym} 800 120 0 0 {name=lv11 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 800 180 0 0 {name=lg11 sig_type=std_logic lab=VSS}
C {vco_stage.sym} 1000 150 0 0 {name=x12}
C {devices/lab_pin.sym} 960 150 0 0 {name=li12 sig_type=std_logic lab=T11}
C {devices/lab_pin.sym} 1040 150 0 1 {name=lo12 sig_type=std_logic lab=T12}
C {devices/lab_pin.sym} 1000 120 0 0 {name=lv12 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 1000 180 0 0 {name=lg12 sig_type=std_logic lab=VSS}
C {vco_stage.sym} 1200 150 0 0 {name=x13}
C {devices/lab_pin.sym} 1160 150 0 0 {name=li13 sig_type=std_logic lab=T12}
C {devices/lab_pin.sym} 1240 150 0 1 {name=lo13 sig_type=std_logic lab=T13}
C {devices/lab_pin.sym} 1200 120 0 0 {name=lv13 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 1200 180 0 0 {name=lg13 sig_type=std_logic lab=VSS}
C {vco_stage.sym} 0 300 0 0 {name=x14}
C {devices/lab_pin.sym} -40 300 0 0 {name=li14 sig_type=std_logic lab=T13}
C {devices/lab_pin.sym} 40 300 0 1 {name=lo14 sig_type=std_logic lab=T14}
C {devices/lab_pin.sym} 0 270 0 0 {name=lv14 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 0 330 0 0 {name=lg14 sig_type=std_logic lab=VSS}
C {vco_stage.sym} 200 300 0 0 {name=x15}
C {devices/lab_pin.sym} 160 300 0 0 {name=li15 sig_type=std_logic lab=T14}
C {devices/lab_pin.sym} 240 300 0 1 {name=lo15 sig_type=std_logic lab=T15}
C {devices/lab_pin.sym} 200 270 0 0 {name=lv15 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 200 330 0 0 {name=lg15 sig_type=std_logic lab=VSS}
C {vco_stage.sym} 400 300 0 0 {name=x16}
C {devices/lab_pin.sym} 360 300 0 0 {name=li16 sig_type=std_logic lab=T15}
C {devices/lab_pin.sym} 440 300 0 1 {name=lo16 sig_type=std_logic lab=T16}
C {devices/lab_pin.sym} 400 270 0 0 {name=lv16 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 400 330 0 0 {name=lg16 sig_type=std_logic lab=VSS}
C {vco_stage.sym} 600 300 0 0 {name=x17}
C {devices/lab_pin.sym} 560 300 0 0 {name=li17 sig_type=std_logic lab=T16}
C {devices/lab_pin.sym} 640 300 0 1 {name=lo17 sig_type=std_logic lab=T17}
C {devices/lab_pin.sym} 600 270 0 0 {name=lv17 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 600 330 0 0 {name=lg17 sig_type=std_logic lab=VSS}
C {vco_stage.sym} 800 300 0 0 {name=x18}
C {devices/lab_pin.sym} 760 300 0 0 {name=li18 sig_type=std_logic lab=T17}
C {devices/lab_pin.sym} 840 300 0 1 {name=lo18 sig_type=std_logic lab=T18}
C {devices/lab_pin.sym} 800 270 0 0 {name=lv18 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 800 330 0 0 {name=lg18 sig_type=std_logic lab=VSS}
C {vco_stage.sym} 1000 300 0 0 {name=x19}
C {devices/lab_pin.sym} 960 300 0 0 {name=li19 sig_type=std_logic lab=T18}
C {devices/lab_pin.sym} 1040 300 0 1 {name=lo19 sig_type=std_logic lab=T19}
C {devices/lab_pin.sym} 1000 270 0 0 {name=lv19 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 1000 330 0 0 {name=lg19 sig_type=std_logic lab=VSS}
C {vco_stage.sym} 1200 300 0 0 {name=x20}
C {devices/lab_pin.sym} 1160 300 0 0 {name=li20 sig_type=std_logic lab=T19}
C {devices/lab_pin.sym} 1240 300 0 1 {name=lo20 sig_type=std_logic lab=T20}
C {devices/lab_pin.sym} 1200 270 0 0 {name=lv20 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 1200 330 0 0 {name=lg20 sig_type=std_logic lab=VSS}
C {devices/opin.sym} -300 -150 0 0 {name=p0 lab=T0}
C {devices/opin.sym} -300 -130 0 0 {name=p1 lab=T1}
C {devices/opin.sym} -300 -110 0 0 {name=p2 lab=T2}
C {devices/opin.sym} -300 -90 0 0 {name=p3 lab=T3}
C {devices/opin.sym} -300 -70 0 0 {name=p4 lab=T4}
C {devices/opin.sym} -300 -50 0 0 {name=p5 lab=T5}
C {devices/opin.sym} -300 -30 0 0 {name=p6 lab=T6}
C {devices/opin.sym} -300 -10 0 0 {name=p7 lab=T7}
C {devices/opin.sym} -300 10 0 0 {name=p8 lab=T8}
C {devices/opin.sym} -300 30 0 0 {name=p9 lab=T9}
C {devices/opin.sym} -300 50 0 0 {name=p10 lab=T10}
C {devices/opin.sym} -300 70 0 0 {name=p11 lab=T11}
C {devices/opin.sym} -300 90 0 0 {name=p12 lab=T12}
C {devices/opin.sym} -300 110 0 0 {name=p13 lab=T13}
C {devices/opin.sym} -300 130 0 0 {name=p14 lab=T14}
C {devices/opin.sym} -300 150 0 0 {name=p15 lab=T15}
C {devices/opin.sym} -300 170 0 0 {name=p16 lab=T16}
C {devices/opin.sym} -300 190 0 0 {name=p17 lab=T17}
C {devices/opin.sym} -300 210 0 0 {name=p18 lab=T18}
C {devices/opin.sym} -300 230 0 0 {name=p19 lab=T19}
C {devices/opin.sym} -300 250 0 0 {name=p20 lab=T20}
C {devices/iopin.sym} -300 270 0 0 {name=p21 lab=VRING}
C {devices/iopin.sym} -300 290 0 0 {name=p22 lab=VSS}
C {devices/ipin.sym} -300 310 0 0 {name=p23 lab=HOLD}
T {HOLD high pulls tap 0 low, so the other taps settle to one pattern; when it falls, one edge leaves tap 0} -400 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 500 0 0 {name=MH l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.74p ad=0.74p ps=4.74u pd=4.74u}
T {2/0.5 um holds tap 0 under 0.1 V against stage 0's PMOS at the HR supply, and adds about 2 fF to tap 0} -160 540 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -220 500 0 0 {name=lh1 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} -180 470 0 0 {name=lh2 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} -180 500 0 0 {name=lh3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 530 0 0 {name=lh4 sig_type=std_logic lab=VSS}
