v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist wdrv"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 150 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=BLM dir=inout}
L 4 -80 0 -60 0 {}
T {BLM} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=BLMB dir=inout}
L 4 -80 20 -60 20 {}
T {BLMB} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=WE dir=inout}
L 4 -80 40 -60 40 {}
T {WE} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=DIN dir=inout}
L 4 -80 60 -60 60 {}
T {DIN} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=PCHB dir=inout}
L 4 -80 80 -60 80 {}
T {PCHB} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VDD dir=inout}
L 4 -80 100 -60 100 {}
T {VDD} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VSS dir=inout}
L 4 -80 120 -60 120 {}
T {VSS} -55 114 0 0 0.15 0.15 {}
T {@name} 0 -30 0 0 0.2 0.2 {}
T {wdrv} 0 155 0 0 0.2 0.2 {}
