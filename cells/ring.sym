v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 230 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=T0 dir=out}
T {T0} 55 -5 0 1 0.1 0.1 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=T1 dir=out}
T {T1} 55 5 0 1 0.1 0.1 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=T2 dir=out}
T {T2} 55 15 0 1 0.1 0.1 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=T3 dir=out}
T {T3} 55 25 0 1 0.1 0.1 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=T4 dir=out}
T {T4} 55 35 0 1 0.1 0.1 {}
L 4 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=T5 dir=out}
T {T5} 55 45 0 1 0.1 0.1 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=T6 dir=out}
T {T6} 55 55 0 1 0.1 0.1 {}
L 4 60 70 80 70 {}
B 5 77.5 67.5 82.5 72.5 {name=T7 dir=out}
T {T7} 55 65 0 1 0.1 0.1 {}
L 4 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=T8 dir=out}
T {T8} 55 75 0 1 0.1 0.1 {}
L 4 60 90 80 90 {}
B 5 77.5 87.5 82.5 92.5 {name=T9 dir=out}
T {T9} 55 85 0 1 0.1 0.1 {}
L 4 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=T10 dir=out}
T {T10} 55 95 0 1 0.1 0.1 {}
L 4 60 110 80 110 {}
B 5 77.5 107.5 82.5 112.5 {name=T11 dir=out}
T {T11} 55 105 0 1 0.1 0.1 {}
L 4 60 120 80 120 {}
B 5 77.5 117.5 82.5 122.5 {name=T12 dir=out}
T {T12} 55 115 0 1 0.1 0.1 {}
L 4 60 130 80 130 {}
B 5 77.5 127.5 82.5 132.5 {name=T13 dir=out}
T {T13} 55 125 0 1 0.1 0.1 {}
L 4 60 140 80 140 {}
B 5 77.5 137.5 82.5 142.5 {name=T14 dir=out}
T {T14} 55 135 0 1 0.1 0.1 {}
L 4 60 150 80 150 {}
B 5 77.5 147.5 82.5 152.5 {name=T15 dir=out}
T {T15} 55 145 0 1 0.1 0.1 {}
L 4 60 160 80 160 {}
B 5 77.5 157.5 82.5 162.5 {name=T16 dir=out}
T {T16} 55 155 0 1 0.1 0.1 {}
L 4 60 170 80 170 {}
B 5 77.5 167.5 82.5 172.5 {name=T17 dir=out}
T {T17} 55 165 0 1 0.1 0.1 {}
L 4 60 180 80 180 {}
B 5 77.5 177.5 82.5 182.5 {name=T18 dir=out}
T {T18} 55 175 0 1 0.1 0.1 {}
L 4 60 190 80 190 {}
B 5 77.5 187.5 82.5 192.5 {name=T19 dir=out}
T {T19} 55 185 0 1 0.1 0.1 {}
L 4 60 200 80 200 {}
B 5 77.5 197.5 82.5 202.5 {name=T20 dir=out}
T {T20} 55 195 0 1 0.1 0.1 {}
L 4 0 -30 0 -10 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=VRING dir=inout}
L 4 0 230 0 250 {}
B 5 -2.5 247.5 2.5 252.5 {name=VSS dir=inout}
L 4 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=HOLD dir=in}
T {HOLD} -55 215 0 0 0.1 0.1 {}
T {@name} -55 -25 0 0 0.2 0.2 {}
T {@symname} -55 235 0 0 0.2 0.2 {}
