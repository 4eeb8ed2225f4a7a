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
B 5 -82.5 -2.5 -77.5 2.5 {name=BIAS dir=inout}
T {BIAS} -55 -5 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=GATE dir=inout}
T {GATE} 55 -5 0 1 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=PRBIAS dir=in}
T {PRBIAS} -55 15 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=SETTLE dir=in}
T {SETTLE} -55 35 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=MODE dir=in}
T {MODE} -55 55 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VDDD dir=inout}
T {VDDD} -55 75 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VSS dir=inout}
T {VSS} -55 95 0 0 0.15 0.15 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
T {@symname} -55 125 0 0 0.2 0.2 {}
