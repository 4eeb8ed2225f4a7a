v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 120 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=PH dir=in}
T {PH} -55 -5 0 0 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=R0 dir=out}
T {R0} 55 15 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=R1 dir=out}
T {R1} 55 35 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=F0 dir=out}
T {F0} 55 55 0 1 0.15 0.15 {}
L 4 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=F1 dir=out}
T {F1} 55 75 0 1 0.15 0.15 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VDDD dir=inout}
T {VDDD} -55 95 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VSS dir=inout}
T {VSS} -55 115 0 0 0.15 0.15 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
T {@symname} -55 125 0 0 0.2 0.2 {}
