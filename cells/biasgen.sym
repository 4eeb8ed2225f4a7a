v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 100 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IREF dir=inout}
T {IREF} -55 -5 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=MODE dir=in}
T {MODE} -55 15 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=BIAS dir=out}
T {BIAS} 55 -5 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=PRBIAS dir=out}
T {PRBIAS} 55 15 0 1 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VDDA dir=inout}
T {VDDA} -55 35 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VDDD dir=inout}
T {VDDD} -55 55 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VSS dir=inout}
T {VSS} -55 75 0 0 0.15 0.15 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=VCASC dir=out}
T {VCASC} 55 35 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=BYPASS_B dir=out}
T {BYPASS_B} 55 55 0 1 0.15 0.15 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
T {@symname} -55 105 0 0 0.2 0.2 {}
