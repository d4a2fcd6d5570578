v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column: the read path of one SRAM column (two bit columns, precharge, 2:1 mux, write driver,
sense amplifier, trim DAC). PCHG = PCHB AND NOT (WE AND NOT CLK): the precharge and equalizer
release the lines at CLK rise in every cycle, calibration too; in a write cycle they start at CLK
fall. CEQB = NAND(CALEQ, CLK) holds the calibration equalizer of each pch on while CLK is high in
calibration and lets the lines float from CLK fall, as in a read; CEQ = CLK AND CALEQ drives its
charge dummies; a third pch on BLM/BLMB equalizes the sense amplifier side of the mux.} 0 -300 0 0 0.3 0.3 {}
C {bitcol.sym} 0 0 0 0 {name=xbca}
C {lab_pin.sym} -80 0 0 0 {name=l_xbca_0 lab=BLA}
C {lab_pin.sym} -80 20 0 0 {name=l_xbca_1 lab=BLBA}
C {lab_pin.sym} -80 40 0 0 {name=l_xbca_2 lab=WL0A}
C {lab_pin.sym} -80 60 0 0 {name=l_xbca_3 lab=WL1A}
C {lab_pin.sym} -80 80 0 0 {name=l_xbca_4 lab=VDD}
C {lab_pin.sym} -80 100 0 0 {name=l_xbca_5 lab=VSS}
C {bitcol.sym} 400 0 0 0 {name=xbcb}
C {lab_pin.sym} 320 0 0 0 {name=l_xbcb_0 lab=BLB}
C {lab_pin.sym} 320 20 0 0 {name=l_xbcb_1 lab=BLBB}
C {lab_pin.sym} 320 40 0 0 {name=l_xbcb_2 lab=WL0B}
C {lab_pin.sym} 320 60 0 0 {name=l_xbcb_3 lab=WL1B}
C {lab_pin.sym} 320 80 0 0 {name=l_xbcb_4 lab=VDD}
C {lab_pin.sym} 320 100 0 0 {name=l_xbcb_5 lab=VSS}
C {pch.sym} 800 0 0 0 {name=xpcha}
C {lab_pin.sym} 720 0 0 0 {name=l_xpcha_0 lab=BLA}
C {lab_pin.sym} 720 20 0 0 {name=l_xpcha_1 lab=BLBA}
C {lab_pin.sym} 720 40 0 0 {name=l_xpcha_2 lab=PCHG}
C {lab_pin.sym} 720 60 0 0 {name=l_xpcha_3 lab=CEQB}
C {lab_pin.sym} 720 80 0 0 {name=l_xpcha_4 lab=CEQ}
C {lab_pin.sym} 720 100 0 0 {name=l_xpcha_5 lab=VDD}
C {pch.sym} 1200 0 0 0 {name=xpchb}
C {lab_pin.sym} 1120 0 0 0 {name=l_xpchb_0 lab=BLB}
C {lab_pin.sym} 1120 20 0 0 {name=l_xpchb_1 lab=BLBB}
C {lab_pin.sym} 1120 40 0 0 {name=l_xpchb_2 lab=PCHG}
C {lab_pin.sym} 1120 60 0 0 {name=l_xpchb_3 lab=CEQB}
C {lab_pin.sym} 1120 80 0 0 {name=l_xpchb_4 lab=CEQ}
C {lab_pin.sym} 1120 100 0 0 {name=l_xpchb_5 lab=VDD}
C {pch.sym} 0 400 0 0 {name=xpchm}
C {lab_pin.sym} -80 400 0 0 {name=l_xpchm_0 lab=BLM}
C {lab_pin.sym} -80 420 0 0 {name=l_xpchm_1 lab=BLMB}
C {lab_pin.sym} -80 440 0 0 {name=l_xpchm_2 lab=PCHG}
C {lab_pin.sym} -80 460 0 0 {name=l_xpchm_3 lab=CEQB}
C {lab_pin.sym} -80 480 0 0 {name=l_xpchm_4 lab=CEQ}
C {lab_pin.sym} -80 500 0 0 {name=l_xpchm_5 lab=VDD}
C {cmux.sym} 400 400 0 0 {name=xmux}
C {lab_pin.sym} 320 400 0 0 {name=l_xmux_0 lab=BLA}
C {lab_pin.sym} 320 420 0 0 {name=l_xmux_1 lab=BLBA}
C {lab_pin.sym} 320 440 0 0 {name=l_xmux_2 lab=BLB}
C {lab_pin.sym} 320 460 0 0 {name=l_xmux_3 lab=BLBB}
C {lab_pin.sym} 320 480 0 0 {name=l_xmux_4 lab=BLM}
C {lab_pin.sym} 320 500 0 0 {name=l_xmux_5 lab=BLMB}
C {lab_pin.sym} 320 520 0 0 {name=l_xmux_6 lab=SEL}
C {lab_pin.sym} 320 540 0 0 {name=l_xmux_7 lab=VDD}
C {lab_pin.sym} 320 560 0 0 {name=l_xmux_8 lab=VSS}
C {wdrv.sym} 800 400 0 0 {name=xwd}
C {lab_pin.sym} 720 400 0 0 {name=l_xwd_0 lab=BLM}
C {lab_pin.sym} 720 420 0 0 {name=l_xwd_1 lab=BLMB}
C {lab_pin.sym} 720 440 0 0 {name=l_xwd_2 lab=WE}
C {lab_pin.sym} 720 460 0 0 {name=l_xwd_3 lab=DIN}
C {lab_pin.sym} 720 480 0 0 {name=l_xwd_4 lab=PCHG}
C {lab_pin.sym} 720 500 0 0 {name=l_xwd_5 lab=VDD}
C {lab_pin.sym} 720 520 0 0 {name=l_xwd_6 lab=VSS}
C {sa_core.sym} 1200 400 0 0 {name=xsa}
C {lab_pin.sym} 1120 400 0 0 {name=l_xsa_0 lab=BLM}
C {lab_pin.sym} 1120 420 0 0 {name=l_xsa_1 lab=BLMB}
C {lab_pin.sym} 1120 440 0 0 {name=l_xsa_2 lab=VBP}
C {lab_pin.sym} 1120 460 0 0 {name=l_xsa_3 lab=VBN}
C {lab_pin.sym} 1120 480 0 0 {name=l_xsa_4 lab=CLK}
C {lab_pin.sym} 1120 500 0 0 {name=l_xsa_5 lab=PCHB}
C {lab_pin.sym} 1120 520 0 0 {name=l_xsa_6 lab=Q}
C {lab_pin.sym} 1120 540 0 0 {name=l_xsa_7 lab=QB}
C {lab_pin.sym} 1120 560 0 0 {name=l_xsa_8 lab=VDD}
C {lab_pin.sym} 1120 580 0 0 {name=l_xsa_9 lab=VSS}
C {trimdac.sym} 0 800 0 0 {name=xdac}
C {lab_pin.sym} -80 800 0 0 {name=l_xdac_0 lab=VREFL}
C {lab_pin.sym} -80 820 0 0 {name=l_xdac_1 lab=VREFH}
C {lab_pin.sym} -80 840 0 0 {name=l_xdac_2 lab=T4}
C {lab_pin.sym} -80 860 0 0 {name=l_xdac_3 lab=T3}
C {lab_pin.sym} -80 880 0 0 {name=l_xdac_4 lab=T2}
C {lab_pin.sym} -80 900 0 0 {name=l_xdac_5 lab=T1}
C {lab_pin.sym} -80 920 0 0 {name=l_xdac_6 lab=T0}
C {lab_pin.sym} -80 940 0 0 {name=l_xdac_7 lab=CALEQ}
C {lab_pin.sym} -80 960 0 0 {name=l_xdac_8 lab=VBP}
C {lab_pin.sym} -80 980 0 0 {name=l_xdac_9 lab=VBN}
C {lab_pin.sym} -80 1000 0 0 {name=l_xdac_10 lab=VDD}
C {lab_pin.sym} -80 1020 0 0 {name=l_xdac_11 lab=VSS}
C {iopin.sym} -600 0 0 0 {name=p1 lab=WL0A}
C {iopin.sym} -600 20 0 0 {name=p2 lab=WL1A}
C {iopin.sym} -600 40 0 0 {name=p3 lab=WL0B}
C {iopin.sym} -600 60 0 0 {name=p4 lab=WL1B}
C {iopin.sym} -600 80 0 0 {name=p5 lab=SEL}
C {iopin.sym} -600 100 0 0 {name=p6 lab=WE}
C {iopin.sym} -600 120 0 0 {name=p7 lab=DIN}
C {iopin.sym} -600 140 0 0 {name=p8 lab=CLK}
C {iopin.sym} -600 160 0 0 {name=p9 lab=T4}
C {iopin.sym} -600 180 0 0 {name=p10 lab=T3}
C {iopin.sym} -600 200 0 0 {name=p11 lab=T2}
C {iopin.sym} -600 220 0 0 {name=p12 lab=T1}
C {iopin.sym} -600 240 0 0 {name=p13 lab=T0}
C {iopin.sym} -600 260 0 0 {name=p14 lab=VREFL}
C {iopin.sym} -600 280 0 0 {name=p15 lab=VREFH}
C {iopin.sym} -600 300 0 0 {name=p16 lab=CALEQ}
C {iopin.sym} -600 320 0 0 {name=p17 lab=Q}
C {iopin.sym} -600 340 0 0 {name=p18 lab=QB}
C {iopin.sym} -600 360 0 0 {name=p19 lab=VDD}
C {iopin.sym} -600 380 0 0 {name=p20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MIP
W=2.52
L=0.15
nf=1
mult=1
ad=0.731
pd=5.62
as=0.731
ps=5.62
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1030 0 0 {name=l_XMIP_d lab=PCHBN}
C {lab_pin.sym} -20 1000 0 0 {name=l_XMIP_g lab=PCHB}
C {lab_pin.sym} 20 970 0 0 {name=l_XMIP_s lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l_XMIP_b lab=VDD}
T {PCHBN inverter: 2.52/1.26, a fan-out of 4 into one NOR2 input (~10 fF)} 0 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MIN
W=1.26
L=0.15
nf=1
mult=1
ad=0.365
pd=3.1
as=0.365
ps=3.1
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 970 0 0 {name=l_XMIN_d lab=PCHBN}
C {lab_pin.sym} 180 1000 0 0 {name=l_XMIN_g lab=PCHB}
C {lab_pin.sym} 220 1030 0 0 {name=l_XMIN_s lab=VSS}
C {lab_pin.sym} 220 1000 0 0 {name=l_XMIN_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MWP
W=0.84
L=0.15
nf=1
mult=1
ad=0.244
pd=2.26
as=0.244
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 1030 0 0 {name=l_XMWP_d lab=WEB}
C {lab_pin.sym} 380 1000 0 0 {name=l_XMWP_g lab=WE}
C {lab_pin.sym} 420 970 0 0 {name=l_XMWP_s lab=VDD}
C {lab_pin.sym} 420 1000 0 0 {name=l_XMWP_b lab=VDD}
T {WEB inverter: minimum 2:1 into one NOR2 input (~3 fF)} 400 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MWN
W=0.42
L=0.15
nf=1
mult=1
ad=0.122
pd=1.42
as=0.122
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 970 0 0 {name=l_XMWN_d lab=WEB}
C {lab_pin.sym} 580 1000 0 0 {name=l_XMWN_g lab=WE}
C {lab_pin.sym} 620 1030 0 0 {name=l_XMWN_s lab=VSS}
C {lab_pin.sym} 620 1000 0 0 {name=l_XMWN_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MKP1
W=3.36
L=0.15
nf=1
mult=1
ad=0.974
pd=7.3
as=0.974
ps=7.3
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 1030 0 0 {name=l_XMKP1_d lab=kn1}
C {lab_pin.sym} 780 1000 0 0 {name=l_XMKP1_g lab=WEB}
C {lab_pin.sym} 820 970 0 0 {name=l_XMKP1_s lab=VDD}
C {lab_pin.sym} 820 1000 0 0 {name=l_XMKP1_b lab=VDD}
T {WCK = NOR(WEB, CLK): series PMOS 3.36, parallel NMOS 0.84, into one NOR2 input (~10 fF)} 800 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MKP2
W=3.36
L=0.15
nf=1
mult=1
ad=0.974
pd=7.3
as=0.974
ps=7.3
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 1030 0 0 {name=l_XMKP2_d lab=WCK}
C {lab_pin.sym} 980 1000 0 0 {name=l_XMKP2_g lab=CLK}
C {lab_pin.sym} 1020 970 0 0 {name=l_XMKP2_s lab=kn1}
C {lab_pin.sym} 1020 1000 0 0 {name=l_XMKP2_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MKN1
W=0.84
L=0.15
nf=1
mult=1
ad=0.244
pd=2.26
as=0.244
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 970 0 0 {name=l_XMKN1_d lab=WCK}
C {lab_pin.sym} 1180 1000 0 0 {name=l_XMKN1_g lab=WEB}
C {lab_pin.sym} 1220 1030 0 0 {name=l_XMKN1_s lab=VSS}
C {lab_pin.sym} 1220 1000 0 0 {name=l_XMKN1_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MKN2
W=0.84
L=0.15
nf=1
mult=1
ad=0.244
pd=2.26
as=0.244
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 0 {name=l_XMKN2_d lab=WCK}
C {lab_pin.sym} -20 1200 0 0 {name=l_XMKN2_g lab=CLK}
C {lab_pin.sym} 20 1230 0 0 {name=l_XMKN2_s lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l_XMKN2_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MP2
W=5.36
L=0.15
nf=1
mult=1
ad=1.554
pd=11.3
as=1.554
ps=11.3
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1230 0 0 {name=l_XMP2_d lab=pn2}
C {lab_pin.sym} 180 1200 0 0 {name=l_XMP2_g lab=WCK}
C {lab_pin.sym} 220 1170 0 0 {name=l_XMP2_s lab=VDD}
C {lab_pin.sym} 220 1200 0 0 {name=l_XMP2_b lab=VDD}
T {NOR2 series PMOS: w=5.36 each, the pull-up of three in series at w=8, PCHG rises into ~60 fF (3 pch + wdrv tail) in ~80 ps} 200 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MP3
W=5.36
L=0.15
nf=1
mult=1
ad=1.554
pd=11.3
as=1.554
ps=11.3
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 1230 0 0 {name=l_XMP3_d lab=PCHG}
C {lab_pin.sym} 380 1200 0 0 {name=l_XMP3_g lab=PCHBN}
C {lab_pin.sym} 420 1170 0 0 {name=l_XMP3_s lab=pn2}
C {lab_pin.sym} 420 1200 0 0 {name=l_XMP3_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MN1
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1170 0 0 {name=l_XMN1_d lab=PCHG}
C {lab_pin.sym} 580 1200 0 0 {name=l_XMN1_g lab=PCHBN}
C {lab_pin.sym} 620 1230 0 0 {name=l_XMN1_s lab=VSS}
C {lab_pin.sym} 620 1200 0 0 {name=l_XMN1_b lab=VSS}
T {NOR2 parallel NMOS: w=2 each, PCHG falls (precharge on) into ~60 fF in ~40 ps} 600 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MN3
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 1170 0 0 {name=l_XMN3_d lab=PCHG}
C {lab_pin.sym} 780 1200 0 0 {name=l_XMN3_g lab=WCK}
C {lab_pin.sym} 820 1230 0 0 {name=l_XMN3_s lab=VSS}
C {lab_pin.sym} 820 1200 0 0 {name=l_XMN3_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MEP1
W=1.68
L=0.15
nf=1
mult=1
ad=0.487
pd=3.94
as=0.487
ps=3.94
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 1230 0 0 {name=l_XMEP1_d lab=CEQB}
C {lab_pin.sym} 980 1200 0 0 {name=l_XMEP1_g lab=CALEQ}
C {lab_pin.sym} 1020 1170 0 0 {name=l_XMEP1_s lab=VDD}
C {lab_pin.sym} 1020 1200 0 0 {name=l_XMEP1_b lab=VDD}
T {CEQB = NAND(CALEQ, CLK) into ~25 fF (three XMCE gates, 10 fF of wire). PMOS on CALEQ 1.68: it only holds CEQB high in reads} 1000 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MEP2
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1230 0 0 {name=l_XMEP2_d lab=CEQB}
C {lab_pin.sym} 1180 1200 0 0 {name=l_XMEP2_g lab=CLK}
C {lab_pin.sym} 1220 1170 0 0 {name=l_XMEP2_s lab=VDD}
C {lab_pin.sym} 1220 1200 0 0 {name=l_XMEP2_b lab=VDD}
T {PMOS on CLK w=4: CEQB is up (90 %) about 0.1 ns after CLK falls, before phib starts} 1200 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MEN1
W=1.68
L=0.15
nf=1
mult=1
ad=0.487
pd=3.94
as=0.487
ps=3.94
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 0 {name=l_XMEN1_d lab=CEQB}
C {lab_pin.sym} -20 1400 0 0 {name=l_XMEN1_g lab=CALEQ}
C {lab_pin.sym} 20 1430 0 0 {name=l_XMEN1_s lab=ce1}
C {lab_pin.sym} 20 1400 0 0 {name=l_XMEN1_b lab=VSS}
T {series NMOS 1.68 each: CEQB falls at CLK rise, where nothing waits on it} 0 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MEN2
W=1.68
L=0.15
nf=1
mult=1
ad=0.487
pd=3.94
as=0.487
ps=3.94
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1370 0 0 {name=l_XMEN2_d lab=ce1}
C {lab_pin.sym} 180 1400 0 0 {name=l_XMEN2_g lab=CLK}
C {lab_pin.sym} 220 1430 0 0 {name=l_XMEN2_s lab=VSS}
C {lab_pin.sym} 220 1400 0 0 {name=l_XMEN2_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=MBP
W=0.84
L=0.15
nf=1
mult=1
ad=0.244
pd=2.26
as=0.244
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 1430 0 0 {name=l_XMBP_d lab=CALEQB}
C {lab_pin.sym} 380 1400 0 0 {name=l_XMBP_g lab=CALEQ}
C {lab_pin.sym} 420 1370 0 0 {name=l_XMBP_s lab=VDD}
C {lab_pin.sym} 420 1400 0 0 {name=l_XMBP_b lab=VDD}
T {CALEQB inverter: minimum 2:1 into the transmission gate PMOS and the CEQ pull-down (~8 fF); static within calibration and reads} 400 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=MBN
W=0.42
L=0.15
nf=1
mult=1
ad=0.122
pd=1.42
as=0.122
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1370 0 0 {name=l_XMBN_d lab=CALEQB}
C {lab_pin.sym} 580 1400 0 0 {name=l_XMBN_g lab=CALEQ}
C {lab_pin.sym} 620 1430 0 0 {name=l_XMBN_s lab=VSS}
C {lab_pin.sym} 620 1400 0 0 {name=l_XMBN_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=MTP
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 1430 0 0 {name=l_XMTP_d lab=CEQ}
C {lab_pin.sym} 780 1400 0 0 {name=l_XMTP_g lab=CALEQB}
C {lab_pin.sym} 820 1370 0 0 {name=l_XMTP_s lab=CLK}
C {lab_pin.sym} 820 1400 0 0 {name=l_XMTP_b lab=VDD}
T {CEQ = CLK AND CALEQ through a transmission gate from CLK (PMOS 4, NMOS 2, ~1 kohm into ~20 fF: six dummy gates and 10 fF of wire): the dummies turn on with CLK falling, as XMCE turns off one gate later, so the charge of the one goes into the other and the lines stay within a few mV of common mode and 0.05 mV of each other through the change (from an inverter after CEQB the dummies would turn on a gate late, and the lines would swing about 40 mV and 0.3 mV apart into phib)} 800 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=MTN
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 1370 0 0 {name=l_XMTN_d lab=CEQ}
C {lab_pin.sym} 980 1400 0 0 {name=l_XMTN_g lab=CALEQ}
C {lab_pin.sym} 1020 1430 0 0 {name=l_XMTN_s lab=CLK}
C {lab_pin.sym} 1020 1400 0 0 {name=l_XMTN_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MCD
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1370 0 0 {name=l_XMCD_d lab=CEQ}
C {lab_pin.sym} 1180 1400 0 0 {name=l_XMCD_g lab=CALEQB}
C {lab_pin.sym} 1220 1430 0 0 {name=l_XMCD_s lab=VSS}
C {lab_pin.sym} 1220 1400 0 0 {name=l_XMCD_b lab=VSS}
T {CEQ pull-down in reads (CALEQ low, the transmission gate off): w=1, static} 1200 1460 0 0 0.15 0.15 {}
C {capa.sym} 0 1600 0 0 {name=CW1 value=2.0f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1570 0 0 {name=l_cw1_p lab=BLA}
C {lab_pin.sym} 0 1630 0 0 {name=l_cw1_m lab=VSS}
T {BLA: 10 um, bitcol A to pch A and the mux} 0 1650 0 0 0.12 0.12 {}
C {capa.sym} 120 1600 0 0 {name=CW2 value=2.0f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 120 1570 0 0 {name=l_cw2_p lab=BLBA}
C {lab_pin.sym} 120 1630 0 0 {name=l_cw2_m lab=VSS}
T {BLBA: 10 um, bitcol A to pch A and the mux} 120 1670 0 0 0.12 0.12 {}
C {capa.sym} 240 1600 0 0 {name=CW3 value=2.0f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 1570 0 0 {name=l_cw3_p lab=BLB}
C {lab_pin.sym} 240 1630 0 0 {name=l_cw3_m lab=VSS}
T {BLB: 10 um, bitcol B to pch B and the mux} 240 1650 0 0 0.12 0.12 {}
C {capa.sym} 360 1600 0 0 {name=CW4 value=2.0f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 360 1570 0 0 {name=l_cw4_p lab=BLBB}
C {lab_pin.sym} 360 1630 0 0 {name=l_cw4_m lab=VSS}
T {BLBB: 10 um, bitcol B to pch B and the mux} 360 1670 0 0 0.12 0.12 {}
C {capa.sym} 480 1600 0 0 {name=CW5 value=5.0f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 480 1570 0 0 {name=l_cw5_p lab=BLM}
C {lab_pin.sym} 480 1630 0 0 {name=l_cw5_m lab=VSS}
T {BLM: 25 um, mux to the write driver and the sense amplifier inputs} 480 1650 0 0 0.12 0.12 {}
C {capa.sym} 600 1600 0 0 {name=CW6 value=5.0f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 1570 0 0 {name=l_cw6_p lab=BLMB}
C {lab_pin.sym} 600 1630 0 0 {name=l_cw6_m lab=VSS}
T {BLMB: 25 um, mux to the write driver and the sense amplifier inputs} 600 1670 0 0 0.12 0.12 {}
C {capa.sym} 720 1600 0 0 {name=CW7 value=3.0f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 720 1570 0 0 {name=l_cw7_p lab=PCHB}
C {lab_pin.sym} 720 1630 0 0 {name=l_cw7_m lab=VSS}
T {PCHB: 15 um, sa_core to the PCHG gate} 720 1650 0 0 0.12 0.12 {}
C {capa.sym} 840 1600 0 0 {name=CW8 value=8.0f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 840 1570 0 0 {name=l_cw8_p lab=PCHG}
C {lab_pin.sym} 840 1630 0 0 {name=l_cw8_m lab=VSS}
T {PCHG: 40 um, PCHG gate to both pch and the write driver} 840 1670 0 0 0.12 0.12 {}
C {capa.sym} 960 1600 0 0 {name=CW9 value=6.0f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 960 1570 0 0 {name=l_cw9_p lab=VBP}
C {lab_pin.sym} 960 1630 0 0 {name=l_cw9_m lab=VSS}
T {VBP: 30 um, trimdac to the plate switches} 960 1650 0 0 0.12 0.12 {}
C {capa.sym} 1080 1600 0 0 {name=CW10 value=6.0f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1080 1570 0 0 {name=l_cw10_p lab=VBN}
C {lab_pin.sym} 1080 1630 0 0 {name=l_cw10_m lab=VSS}
T {VBN: 30 um, trimdac to the plate switches} 1080 1670 0 0 0.12 0.12 {}
C {capa.sym} 1200 1600 0 0 {name=CW11 value=6.0f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 1570 0 0 {name=l_cw11_p lab=CLK}
C {lab_pin.sym} 1200 1630 0 0 {name=l_cw11_m lab=VSS}
T {CLK: 30 um, column clock pin to sa_core, the CEQB gate and the CEQ transmission gate} 1200 1650 0 0 0.12 0.12 {}
C {capa.sym} 1320 1600 0 0 {name=CW12 value=6.0f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1320 1570 0 0 {name=l_cw12_p lab=CALEQ}
C {lab_pin.sym} 1320 1630 0 0 {name=l_cw12_m lab=VSS}
T {CALEQ: 30 um, pin to trimdac, the CEQB gate and the CEQ gate} 1320 1670 0 0 0.12 0.12 {}
C {capa.sym} 1440 1600 0 0 {name=CW13 value=8.0f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1440 1570 0 0 {name=l_cw13_p lab=CEQB}
C {lab_pin.sym} 1440 1630 0 0 {name=l_cw13_m lab=VSS}
T {CEQB: 40 um, CEQB gate to the three pch} 1440 1650 0 0 0.12 0.12 {}
C {capa.sym} 1560 1600 0 0 {name=CW14 value=8.0f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1560 1570 0 0 {name=l_cw14_p lab=CEQ}
C {lab_pin.sym} 1560 1630 0 0 {name=l_cw14_m lab=VSS}
T {CEQ: 40 um, CEQ gate to the three pch} 1560 1670 0 0 0.12 0.12 {}
C {capa.sym} 1680 1600 0 0 {name=CW15 value=4.0f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1680 1570 0 0 {name=l_cw15_p lab=SEL}
C {lab_pin.sym} 1680 1630 0 0 {name=l_cw15_m lab=VSS}
T {SEL: 20 um, pin to the mux} 1680 1650 0 0 0.12 0.12 {}
C {capa.sym} 1800 1600 0 0 {name=CW16 value=4.0f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 1570 0 0 {name=l_cw16_p lab=WE}
C {lab_pin.sym} 1800 1630 0 0 {name=l_cw16_m lab=VSS}
T {WE: 20 um, pin to the write driver} 1800 1670 0 0 0.12 0.12 {}
C {capa.sym} 1920 1600 0 0 {name=CW17 value=4.0f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1920 1570 0 0 {name=l_cw17_p lab=DIN}
C {lab_pin.sym} 1920 1630 0 0 {name=l_cw17_m lab=VSS}
T {DIN: 20 um, pin to the write driver} 1920 1650 0 0 0.12 0.12 {}
C {capa.sym} 2040 1600 0 0 {name=CW18 value=4.0f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2040 1570 0 0 {name=l_cw18_p lab=Q}
C {lab_pin.sym} 2040 1630 0 0 {name=l_cw18_m lab=VSS}
T {Q: 20 um, sa_core to the pin} 2040 1670 0 0 0.12 0.12 {}
C {capa.sym} 2160 1600 0 0 {name=CW19 value=4.0f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2160 1570 0 0 {name=l_cw19_p lab=QB}
C {lab_pin.sym} 2160 1630 0 0 {name=l_cw19_m lab=VSS}
T {QB: 20 um, sa_core to the pin} 2160 1650 0 0 0.12 0.12 {}
T {estimated wire loads: 0.2 fF a micron of planned metal-2, one capacitor a net} 0 1530 0 0 0.2 0.2 {}
