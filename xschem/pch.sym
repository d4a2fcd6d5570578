v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist pch"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 130 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=BL dir=inout}
L 4 -80 0 -60 0 {}
T {BL} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=BLB dir=inout}
L 4 -80 20 -60 20 {}
T {BLB} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=PCHB dir=inout}
L 4 -80 40 -60 40 {}
T {PCHB} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=CEQB dir=inout}
L 4 -80 60 -60 60 {}
T {CEQB} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=CEQ dir=inout}
L 4 -80 80 -60 80 {}
T {CEQ} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VDD dir=inout}
L 4 -80 100 -60 100 {}
T {VDD} -55 94 0 0 0.15 0.15 {}
T {@name} 0 -30 0 0 0.2 0.2 {}
T {pch} 0 135 0 0 0.2 0.2 {}
