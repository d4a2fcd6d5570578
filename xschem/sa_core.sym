v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist sa_core"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 210 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=INP dir=inout}
L 4 -80 0 -60 0 {}
T {INP} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=inout}
L 4 -80 20 -60 20 {}
T {INN} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VBP dir=inout}
L 4 -80 40 -60 40 {}
T {VBP} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VBN dir=inout}
L 4 -80 60 -60 60 {}
T {VBN} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=CLK dir=inout}
L 4 -80 80 -60 80 {}
T {CLK} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=PCHB dir=inout}
L 4 -80 100 -60 100 {}
T {PCHB} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=Q dir=inout}
L 4 -80 120 -60 120 {}
T {Q} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=QB dir=inout}
L 4 -80 140 -60 140 {}
T {QB} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VDD dir=inout}
L 4 -80 160 -60 160 {}
T {VDD} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=VSS dir=inout}
L 4 -80 180 -60 180 {}
T {VSS} -55 174 0 0 0.15 0.15 {}
T {@name} 0 -30 0 0 0.2 0.2 {}
T {sa_core} 0 215 0 0 0.2 0.2 {}
