v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist trimdac"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 250 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VREFL dir=inout}
L 4 -80 0 -60 0 {}
T {VREFL} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VREFH dir=inout}
L 4 -80 20 -60 20 {}
T {VREFH} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=T4 dir=inout}
L 4 -80 40 -60 40 {}
T {T4} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=T3 dir=inout}
L 4 -80 60 -60 60 {}
T {T3} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=T2 dir=inout}
L 4 -80 80 -60 80 {}
T {T2} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=T1 dir=inout}
L 4 -80 100 -60 100 {}
T {T1} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=T0 dir=inout}
L 4 -80 120 -60 120 {}
T {T0} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=CALEQ dir=inout}
L 4 -80 140 -60 140 {}
T {CALEQ} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VBP dir=inout}
L 4 -80 160 -60 160 {}
T {VBP} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=VBN dir=inout}
L 4 -80 180 -60 180 {}
T {VBN} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=VDD dir=inout}
L 4 -80 200 -60 200 {}
T {VDD} -55 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=VSS dir=inout}
L 4 -80 220 -60 220 {}
T {VSS} -55 214 0 0 0.15 0.15 {}
T {@name} 0 -30 0 0 0.2 0.2 {}
T {trimdac} 0 255 0 0 0.2 0.2 {}
