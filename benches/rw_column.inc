* rw_column.inc: the body shared by benches/rw250.sp and benches/rw400.sp (start-up calibration,
* checkerboard write, 1 us clock stop in precharge, read-back), which set before including it:
*   .param tper tch tedge tchg tgap   clock period, CLK high time, edge time, control change after
*                                     a CLK fall, clock stop
*   .param tstop                      end of the transient (the CLK fall after the last read's,
*                                     + about 50 ps)
* and which include build/column.spice and benches/calfsm_cosim.inc. What the bench does and
* prints is in the header of each deck.
.csparam tstop={tstop}
.param tr0={28*tper + tgap}
* rise of calibration/write cycle k and of read cycle m
.func rk(k) {k*tper}
.func rm(m) {tr0 + m*tper}
* wordline of the cycle rising at r: up from r + 125 ps, down from the CLK fall less 25 ps
.func wu(r) {r + 125p}
.func wd(r) {r + tch + 10p}
* control change for the cycle rising at r: tchg after the previous CLK fall
.func cs(r) {r - tper + tch + tedge/2 + tchg}
.options method=gear
Vdd vdd 0 {vdd}
Vss vss 0 0
* ---- clock: two pulse trains; the first is gated off by cg (1 -> 0 while it is low) before the
* stop, the second starts at tr0 ----
Vc1 c1 0 pulse(0 {vdd} 0 {tedge} {tedge} {tch-tedge} {tper})
Vc2 c2 0 pulse(0 {vdd} {tr0} {tedge} {tedge} {tch-tedge} {tper})
Vcg cg 0 pwl(0 1 {rk(27)+tch+1n} 1 {rk(27)+tch+1.1n} 0)
Bclk clks 0 V = v(c1)*v(cg) + v(c2)
Rclk clks clk 200
* ---- calibration request: RST_N released in CLK low of cycle 1, CAL high throughout ----
Vrst rsts 0 pwl(0 0 {rk(1)+tch+0.5n} 0 {rk(1)+tch+0.5n+tedge} {vdd})
Rrst rsts rst_n 1k
Vcal cals 0 {vdd}
Rcal cals cal 1k
* ---- trim string references: vbmid 0.09 V +- 16 mV (32 segments of 1 mV) through 20 ohm (reference buffers) ----
Vrl rl 0 {0.09 - 16m}
Rrl rl vrefl 20
Vrh rh 0 {0.09 + 16m}
Rrh rh vrefh 20
* ---- wordlines (50 ps edges, 200 ohm): A0 k24 m0 m4; A1 k25 m1 m6; B0 k26 m2 m5 m7; B1 k27 m3 ----
Vwl0a wl0as 0 pwl(0 0 {wu(rk(24))} 0 {wu(rk(24))+50p} {vdd} {wd(rk(24))} {vdd} {wd(rk(24))+50p} 0
+ {wu(rm(0))} 0 {wu(rm(0))+50p} {vdd} {wd(rm(0))} {vdd} {wd(rm(0))+50p} 0
+ {wu(rm(4))} 0 {wu(rm(4))+50p} {vdd} {wd(rm(4))} {vdd} {wd(rm(4))+50p} 0)
Rwl0a wl0as wl0a 200
Vwl1a wl1as 0 pwl(0 0 {wu(rk(25))} 0 {wu(rk(25))+50p} {vdd} {wd(rk(25))} {vdd} {wd(rk(25))+50p} 0
+ {wu(rm(1))} 0 {wu(rm(1))+50p} {vdd} {wd(rm(1))} {vdd} {wd(rm(1))+50p} 0
+ {wu(rm(6))} 0 {wu(rm(6))+50p} {vdd} {wd(rm(6))} {vdd} {wd(rm(6))+50p} 0)
Rwl1a wl1as wl1a 200
Vwl0b wl0bs 0 pwl(0 0 {wu(rk(26))} 0 {wu(rk(26))+50p} {vdd} {wd(rk(26))} {vdd} {wd(rk(26))+50p} 0
+ {wu(rm(2))} 0 {wu(rm(2))+50p} {vdd} {wd(rm(2))} {vdd} {wd(rm(2))+50p} 0
+ {wu(rm(5))} 0 {wu(rm(5))+50p} {vdd} {wd(rm(5))} {vdd} {wd(rm(5))+50p} 0
+ {wu(rm(7))} 0 {wu(rm(7))+50p} {vdd} {wd(rm(7))} {vdd} {wd(rm(7))+50p} 0)
Rwl0b wl0bs wl0b 200
Vwl1b wl1bs 0 pwl(0 0 {wu(rk(27))} 0 {wu(rk(27))+50p} {vdd} {wd(rk(27))} {vdd} {wd(rk(27))+50p} 0
+ {wu(rm(3))} 0 {wu(rm(3))+50p} {vdd} {wd(rm(3))} {vdd} {wd(rm(3))+50p} 0)
Rwl1b wl1bs wl1b 200
* ---- SEL (A A B B | A A B B A B A B), WE (k24..k27, m5), DIN (1 0 0 1 | m5: 1) ----
Vsel sels 0 pwl(0 0 {cs(rk(26))} 0 {cs(rk(26))+tedge} {vdd} {cs(rm(0))} {vdd} {cs(rm(0))+tedge} 0
+ {cs(rm(2))} 0 {cs(rm(2))+tedge} {vdd} {cs(rm(4))} {vdd} {cs(rm(4))+tedge} 0
+ {cs(rm(5))} 0 {cs(rm(5))+tedge} {vdd} {cs(rm(6))} {vdd} {cs(rm(6))+tedge} 0
+ {cs(rm(7))} 0 {cs(rm(7))+tedge} {vdd})
Rsel sels sel 200
Vwe wes 0 pwl(0 0 {cs(rk(24))} 0 {cs(rk(24))+tedge} {vdd} {cs(rm(0))} {vdd} {cs(rm(0))+tedge} 0
+ {cs(rm(5))} 0 {cs(rm(5))+tedge} {vdd} {cs(rm(6))} {vdd} {cs(rm(6))+tedge} 0)
Rwe wes we 200
Vdin dins 0 pwl(0 0 {cs(rk(24))} 0 {cs(rk(24))+tedge} {vdd} {cs(rk(25))} {vdd} {cs(rk(25))+tedge} 0
+ {cs(rk(27))} 0 {cs(rk(27))+tedge} {vdd})
Rdin dins din 200
* ---- the column, the FSM on its trim pins, CALEQ from CAL_DONE ----
Xcol wl0a wl1a wl0b wl1b sel we din clk t4 t3 t2 t1 t0 vrefl vrefh caleq q qb vdd vss column
Xfsm clk rst_n cal q t4 t3 t2 t1 t0 done vdd vss calfsm_x
* CALEQ inverter: drives the column's CALEQ gates (trimdac's, the CEQB and CEQ gates') and a few fF
* of wire; 2:1, w=1
XMQP caleq done vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQN caleq done vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Q and QB: the FSM's input bridge and a few fF of wire
Cq q 0 5f
Cqb qb 0 5f
* accessed cells start opposite to the data written: A0 = 0, A1 = 1, B0 = 1, B1 = 0
.ic v(xcol.xbca.xc0.q)=0 v(xcol.xbca.xc0.q_bar)={vdd} v(xcol.xbca.xc1.q)={vdd} v(xcol.xbca.xc1.q_bar)=0
.ic v(xcol.xbcb.xc0.q)={vdd} v(xcol.xbcb.xc0.q_bar)=0 v(xcol.xbcb.xc1.q)=0 v(xcol.xbcb.xc1.q_bar)={vdd}
.save v(vdd) v(clk) v(q) v(done) v(caleq) v(t4) v(t3) v(t2) v(t1) v(t0)
+ v(wl0a) v(wl1a) v(wl0b) v(wl1b) v(sel) v(we) v(din) v(xcol.blm) v(xcol.blmb) v(xcol.pchb)
+ v(xcol.xbca.xc0.q) v(xcol.xbca.xc1.q) v(xcol.xbcb.xc0.q) v(xcol.xbcb.xc1.q)
.control
set num_threads=1
* 28 cycles, the stop, 8 read cycles and the next CLK fall for the last Q; steps up to 2 ns (the stop),
* the truncation error and the sources' breakpoints set them through the cycles
tran 50p $&tstop 0 2n
let vsup = v(vdd)[0]
let hv = vsup/2
* ---- calibration result ----
let t_done = -1
meas tran t_done when v(done)=$&hv rise=1
let cal_done_ns = t_done*1e9
let tcode = t_done + 2e-9
let v4 = -1
let v3 = -1
let v2 = -1
let v1 = -1
let v0 = -1
if t_done gt 0
  meas tran v4 find v(t4) at=$&tcode
  meas tran v3 find v(t3) at=$&tcode
  meas tran v2 find v(t2) at=$&tcode
  meas tran v1 find v(t1) at=$&tcode
  meas tran v0 find v(t0) at=$&tcode
end
let cal_code = 16*(v4 gt hv) + 8*(v3 gt hv) + 4*(v2 gt hv) + 2*(v1 gt hv) + (v0 gt hv)
if v0 lt -0.5
  let cal_code = -1
end
* ---- reads: read cycle m is CLK fall 29 + m; Q is read where it has settled, 50 ps before the
* next CLK fall (sa_core's SR latch holds the decision until the next evaluation) ----
set names = ( a0 a1 b0 b1 a0b a1b b0w )
set bits = ( 1 0 0 1 1 0 1 )
compose falls values 29 30 31 32 33 35 36
echo "vdd $&vsup" > reads.txt
echo "cells a0 a1 b0 b1 a0b a1b b0w" >> reads.txt
let i = 0
let errors = 0
foreach nm $names
  let fi = falls[i]
  let fn = fi + 1
  let i = i + 1
  let tf = -1
  let tn = -1
  meas tran tf when v(clk)=$&hv fall=$&fi
  meas tran tn when v(clk)=$&hv fall=$&fn
  let qv = -9
  if (tf gt 0) and (tn gt tf)
    let ts = tn - 50e-12
    meas tran qv find v(q) at=$&ts
  end
  if qv lt -5
    echo "read $nm $bits[$&i] nan" >> reads.txt
    let errors = errors + 1
  else
    echo "read $nm $bits[$&i] $&qv" >> reads.txt
    let errors = errors + ((qv gt hv) ne $bits[$&i])
  end
end
print errors
print cal_code
print cal_done_ns
.endc
