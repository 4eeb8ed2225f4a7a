v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -40 40 40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDDA dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=D dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=VCASC dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=BYPASS_B dir=in}
T {@name} 45 -35 0 0 0.2 0.2 {}
T {@symname} -35 -10 0 0 0.2 0.2 {}
