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
L 4 -60 0 -40 0 {}
L 4 0 -60 0 -40 {}
L 4 40 0 60 0 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=D dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=G dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=VRING dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@name} 45 -35 0 0 0.2 0.2 {}
T {@symname} -35 -10 0 0 0.2 0.2 {}
