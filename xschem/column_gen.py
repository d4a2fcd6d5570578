#!/usr/bin/env python3
"""Types out xschem/column.sch and the leaf symbols xschem/*.sym (generated files: edit this script,
not them). Run from the project root: python3 xschem/column_gen.py"""
# types out xschem/column.sch and the leaf symbols (regular layout: one label per pin)
import os
D=os.path.dirname(os.path.abspath(__file__))
cells={
 'bitcol':['BL','BLB','WL0','WL1','VDD','VSS'],
 'pch':['BL','BLB','PCHB','CEQB','CEQ','VDD'],
 'cmux':['BL0','BLB0','BL1','BLB1','BLM','BLMB','SEL','VDD','VSS'],
 'wdrv':['BLM','BLMB','WE','DIN','PCHB','VDD','VSS'],
 'sa_core':['INP','INN','VBP','VBN','CLK','PCHB','Q','QB','VDD','VSS'],
 'trimdac':['VREFL','VREFH','T4','T3','T2','T1','T0','CALEQ','VBP','VBN','VDD','VSS'],
}
desc={'bitcol':'bit column: 2 accessed kit cells, 62 held rows, estimated bitline load',
 'pch':'bitline precharge and equalizers, PCHB low = on, CEQB low = calibration equalizer on, CEQ its charge dummies',
 'cmux':'2:1 transmission-gate column mux, SEL=0 picks column A',
 'wdrv':'NMOS write driver, pulls while WE and PCHB are high',
 'sa_core':'double-tail sense amplifier with dynamic offset cancellation',
 'trimdac':'5-bit trim DAC on the plate taps'}
HDR='v {xschem version=3.4.5 file_version=1.2}\n'
def sym(name,pins):
    h=20*len(pins)+20
    s=HDR+'G {}\nK {type=primitive\nformat="@name @pinlist '+name+'"\ntemplate="name=x1"\n}\nV {}\nS {}\nE {}\n'
    s+=f'B 4 -60 -10 60 {h-10} {{}}\n'
    for i,p in enumerate(pins):
        y=20*i
        s+=f'B 5 -62.5 {y-2.5} -57.5 {y+2.5} {{name={p} dir=inout}}\n'
        s+=f'L 4 -80 {y} -60 {y} {{}}\n'
        s+=f'T {{{p}}} -55 {y-6} 0 0 0.15 0.15 {{}}\n'
    s+=f'T {{@name}} 0 -30 0 0 0.2 0.2 {{}}\nT {{{name}}} 0 {h-5} 0 0 0.2 0.2 {{}}\n'
    # pin stubs end at x=-80: move boxes there
    s=s.replace('-62.5','-82.5').replace('-57.5','-77.5')
    open(f'{D}/{name}.sym','w').write(s)
for c,p in cells.items(): sym(c,p)
# column symbol (port order of the top)
ports='WL0A WL1A WL0B WL1B SEL WE DIN CLK T4 T3 T2 T1 T0 VREFL VREFH CALEQ Q QB VDD VSS'.split()
h=20*len(ports)+20
s=HDR+'G {}\nK {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\nV {}\nS {}\nE {}\n'
s+=f'B 4 -60 -10 60 {h-10} {{}}\n'
for i,p in enumerate(ports):
    y=20*i
    s+=f'B 5 -82.5 {y-2.5} -77.5 {y+2.5} {{name={p} dir=inout}}\nL 4 -80 {y} -60 {y} {{}}\nT {{{p}}} -55 {y-6} 0 0 0.15 0.15 {{}}\n'
s+='T {@name} 0 -30 0 0 0.2 0.2 {}\nT {column} 0 '+str(h-5)+' 0 0 0.2 0.2 {}\n'
open(f'{D}/column.sym','w').write(s)
# schematic
inst=[
 ('xbca','bitcol',['BLA','BLBA','WL0A','WL1A','VDD','VSS']),
 ('xbcb','bitcol',['BLB','BLBB','WL0B','WL1B','VDD','VSS']),
 ('xpcha','pch',['BLA','BLBA','PCHG','CEQB','CEQ','VDD']),
 ('xpchb','pch',['BLB','BLBB','PCHG','CEQB','CEQ','VDD']),
 ('xpchm','pch',['BLM','BLMB','PCHG','CEQB','CEQ','VDD']),
 ('xmux','cmux',['BLA','BLBA','BLB','BLBB','BLM','BLMB','SEL','VDD','VSS']),
 ('xwd','wdrv',['BLM','BLMB','WE','DIN','PCHG','VDD','VSS']),
 ('xsa','sa_core',['BLM','BLMB','VBP','VBN','CLK','PCHB','Q','QB','VDD','VSS']),
 ('xdac','trimdac',['VREFL','VREFH','T4','T3','T2','T1','T0','CALEQ','VBP','VBN','VDD','VSS']),
]
out=HDR+'G {}\nK {}\nV {}\nS {}\nE {}\n'
out+='T {column: the read path of one SRAM column (two bit columns, precharge, 2:1 mux, write driver,\nsense amplifier, trim DAC). PCHG = PCHB AND NOT (WE AND NOT CLK): the precharge and equalizer\nrelease the lines at CLK rise in every cycle, calibration too; in a write cycle they start at CLK\nfall. CEQB = NAND(CALEQ, CLK) holds the calibration equalizer of each pch on while CLK is high in\ncalibration and lets the lines float from CLK fall, as in a read; CEQ = CLK AND CALEQ drives its\ncharge dummies; a third pch on BLM/BLMB equalizes the sense amplifier side of the mux.} 0 -300 0 0 0.3 0.3 {}\n'
x0=0
for k,(n,c,nets) in enumerate(inst):
    x=(k%4)*400; y=(k//4)*400
    out+=f'C {{{c}.sym}} {x} {y} 0 0 {{name={n}}}\n'
    for i,net in enumerate(nets):
        out+=f'C {{lab_pin.sym}} {x-80} {y+20*i} 0 0 {{name=l_{n}_{i} lab={net}}}\n'
# ports, in order
for i,p in enumerate(ports):
    out+=f'C {{iopin.sym}} -600 {20*i} 0 0 {{name=p{i+1} lab={p}}}\n'
# PCHG gate from kit transistors: PCHG = NOR(PCHBN, WCK) with PCHBN = NOT PCHB and
# WCK = WE AND NOT CLK = NOR(WEB, CLK): the precharge is on while PCHB is low, and in a write cycle
# from CLK falling (the write is done by then and its full-swing bitline gets the whole of CLK low
# to recover before the next storage). Calibration cycles release the lines as reads do (so the
# code that calibration finds cancels the offset that reads see, release step included). CEQB =
# NAND(CALEQ, CLK) holds the pch's calibration equalizers on while the lines float in
# calibration's CLK high, so the held cells' leakage is not trimmed out as offset, and opens them
# at CLK fall, before sa_core's first phase, so the lines take sa_core's own kick in calibration as
# in every read and the code cancels it too; CEQ = CLK AND CALEQ, passed from CLK, turns the
# charge dummies on as the equalizers turn off
fets=[
 # name, sym, D, G, S, B, W, comment
 ('XMIP','pfet_01v8','PCHBN','PCHB','VDD','VDD',2.52,'PCHBN inverter: 2.52/1.26, a fan-out of 4 into one NOR2 input (~10 fF)'),
 ('XMIN','nfet_01v8','PCHBN','PCHB','VSS','VSS',1.26,''),
 ('XMWP','pfet_01v8','WEB','WE','VDD','VDD',0.84,'WEB inverter: minimum 2:1 into one NOR2 input (~3 fF)'),
 ('XMWN','nfet_01v8','WEB','WE','VSS','VSS',0.42,''),
 ('XMKP1','pfet_01v8','kn1','WEB','VDD','VDD',3.36,'WCK = NOR(WEB, CLK): series PMOS 3.36, parallel NMOS 0.84, into one NOR2 input (~10 fF)'),
 ('XMKP2','pfet_01v8','WCK','CLK','kn1','VDD',3.36,''),
 ('XMKN1','nfet_01v8','WCK','WEB','VSS','VSS',0.84,''),
 ('XMKN2','nfet_01v8','WCK','CLK','VSS','VSS',0.84,''),
 ('XMP2','pfet_01v8','pn2','WCK','VDD','VDD',5.36,'NOR2 series PMOS: w=5.36 each, the pull-up of three in series at w=8, PCHG rises into ~60 fF (3 pch + wdrv tail) in ~80 ps'),
 ('XMP3','pfet_01v8','PCHG','PCHBN','pn2','VDD',5.36,''),
 ('XMN1','nfet_01v8','PCHG','PCHBN','VSS','VSS',2,'NOR2 parallel NMOS: w=2 each, PCHG falls (precharge on) into ~60 fF in ~40 ps'),
 ('XMN3','nfet_01v8','PCHG','WCK','VSS','VSS',2,''),
 ('XMEP1','pfet_01v8','CEQB','CALEQ','VDD','VDD',1.68,'CEQB = NAND(CALEQ, CLK) into ~25 fF (three XMCE gates, 10 fF of wire). PMOS on CALEQ 1.68: it only holds CEQB high in reads'),
 ('XMEP2','pfet_01v8','CEQB','CLK','VDD','VDD',4,'PMOS on CLK w=4: CEQB is up (90 %) about 0.1 ns after CLK falls, before phib starts'),
 ('XMEN1','nfet_01v8','CEQB','CALEQ','ce1','VSS',1.68,'series NMOS 1.68 each: CEQB falls at CLK rise, where nothing waits on it'),
 ('XMEN2','nfet_01v8','ce1','CLK','VSS','VSS',1.68,''),
 ('XMBP','pfet_01v8','CALEQB','CALEQ','VDD','VDD',0.84,'CALEQB inverter: minimum 2:1 into the transmission gate PMOS and the CEQ pull-down (~8 fF); static within calibration and reads'),
 ('XMBN','nfet_01v8','CALEQB','CALEQ','VSS','VSS',0.42,''),
 ('XMTP','pfet_01v8','CEQ','CALEQB','CLK','VDD',4,'CEQ = CLK AND CALEQ through a transmission gate from CLK (PMOS 4, NMOS 2, ~1 kohm into ~20 fF: six dummy gates and 10 fF of wire): the dummies turn on with CLK falling, as XMCE turns off one gate later, so the charge of the one goes into the other and the lines stay within a few mV of common mode and 0.05 mV of each other through the change (from an inverter after CEQB the dummies would turn on a gate late, and the lines would swing about 40 mV and 0.3 mV apart into phib)'),
 ('XMTN','nfet_01v8','CEQ','CALEQ','CLK','VSS',2,''),
 ('XMCD','nfet_01v8','CEQ','CALEQB','VSS','VSS',1,'CEQ pull-down in reads (CALEQ low, the transmission gate off): w=1, static'),
]
for k,(n,m,d,g,s_,b,w,cm) in enumerate(fets):
    x=(k%7)*200; y=1000+(k//7)*200
    ad=round(w*0.29,3); pd=round(2*(w+0.29),2)
    out+=(f'C {{sky130_fd_pr/{m}.sym}} {x} {y} 0 0 {{name={n[1:]}\nW={w}\nL=0.15\nnf=1\nmult=1\n'
          f'ad={ad}\npd={pd}\nas={ad}\nps={pd}\nnrd=0 nrs=0\nsa=0 sb=0 sd=0\nmodel={m}\nspiceprefix=X\n}}\n')
    # pins: pfet D (20,30) S (20,-30); nfet D (20,-30) S (20,30); G (-20,0); B (20,0)
    dy_d = 30 if m.startswith('p') else -30
    for pn,(dx,dy),net in (('d',(20,dy_d),d),('g',(-20,0),g),('s',(20,-dy_d),s_),('b',(20,0),b)):
        out+=f'C {{lab_pin.sym}} {x+dx} {y+dy} 0 0 {{name=l_{n}_{pn} lab={net}}}\n'
    if cm: out+=f'T {{{cm}}} {x} {y+60+ (k%2)*20} 0 0 0.15 0.15 {{}}\n'
# estimated wire loads between the blocks (the column is not drawn yet): metal-2 at 0.2 fF a micron of
# the planned wire, one plain capacitor a net to VSS (an estimate, not a kit device); lengths from the
# planned floorplan (bit columns above, then precharge, mux, write driver, sense amplifier, trim DAC)
FF_PER_UM = 0.2
wires = [
 ('BLA', 10, 'bitcol A to pch A and the mux'), ('BLBA', 10, 'bitcol A to pch A and the mux'),
 ('BLB', 10, 'bitcol B to pch B and the mux'), ('BLBB', 10, 'bitcol B to pch B and the mux'),
 ('BLM', 25, 'mux to the write driver and the sense amplifier inputs'),
 ('BLMB', 25, 'mux to the write driver and the sense amplifier inputs'),
 ('PCHB', 15, 'sa_core to the PCHG gate'),
 ('PCHG', 40, 'PCHG gate to both pch and the write driver'),
 ('VBP', 30, 'trimdac to the plate switches'), ('VBN', 30, 'trimdac to the plate switches'),
 ('CLK', 30, 'column clock pin to sa_core, the CEQB gate and the CEQ transmission gate'), ('CALEQ', 30, 'pin to trimdac, the CEQB gate and the CEQ gate'),
 ('CEQB', 40, 'CEQB gate to the three pch'),
 ('CEQ', 40, 'CEQ gate to the three pch'),
 ('SEL', 20, 'pin to the mux'), ('WE', 20, 'pin to the write driver'), ('DIN', 20, 'pin to the write driver'),
 ('Q', 20, 'sa_core to the pin'), ('QB', 20, 'sa_core to the pin'),
]
for k,(net,um,what) in enumerate(wires):
    x=k*120; y=1600
    c=round(um*FF_PER_UM,3)
    out+=(f'C {{capa.sym}} {x} {y} 0 0 {{name=CW{k+1} value={c}f footprint=1206 device="wire estimate"}}\n')
    out+=f'C {{lab_pin.sym}} {x} {y-30} 0 0 {{name=l_cw{k+1}_p lab={net}}}\n'
    out+=f'C {{lab_pin.sym}} {x} {y+30} 0 0 {{name=l_cw{k+1}_m lab=VSS}}\n'
    out+=f'T {{{net}: {um} um, {what}}} {x} {y+50+(k%2)*20} 0 0 0.12 0.12 {{}}\n'
out+=f'T {{estimated wire loads: {FF_PER_UM} fF a micron of planned metal-2, one capacitor a net}} 0 1530 0 0 0.2 0.2 {{}}\n'
open(f'{D}/column.sch','w').write(out)
