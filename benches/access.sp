access: wordline rise to latched data, the column at 250 MHz, both edges of Q
* The whole column (build/column.spice) at a fixed trim code 10000 (T pins through 1 kohm; no
* calibration), CALEQ low, SEL = 0 (column A), WE = 0. A0 stores 1 and A1 stores 0 (.ic).
* Clock: T = 4 ns, CLK high 1.2 ns between half-supply points, 70 ps edges, through 200 ohm;
* cycle k rises at k*T. Wordlines rise 150 ps after CLK rises and fall at CLK fall (50 ps edges,
* 200 ohm).
*   k = 0, 1  no wordline (the first evaluation after power-up is meaningless; k = 1 stores the
*             sources from a real evaluation)
*   k = 2     read A0 (1): Q = 1
*   k = 3     read A1 (0): Q falls    -> the 1-to-0 access
*   k = 4     read A0 (1): Q rises    -> the 0-to-1 access
* Figures (this simulation), the worse of the two reads:
*   t_wl_q_ns            wordline rise (50 %) to Q crossing 50 %
*   t_wlrise_clkfall_ns  wordline rise (50 %) to CLK fall (50 %): the tCH part of the access
*   t_clkfall_q_ns       CLK fall (50 %) to Q crossing 50 %
*   t_wl_q_fall_ns, t_wl_q_rise_ns  the two reads (Q falling, Q rising)
* A read whose Q does not change prints no t_wl_q_ns (the row then has no figure: it fails).
* Ideal elements are the bench's stimulus only; none is in the IP.
.include $ROOT/build/column.spice
.param tper=4n tch=1.2n tedge=70p
.func rk(k) {k*tper}
.func wu(r) {r + 125p}
.func wd(r) {r + tch + 10p}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clks 0 pulse(0 {vdd} 0 {tedge} {tedge} {tch-tedge} {tper})
Rclk clks clk 200
* trim string references: vbmid 0.09 V +- 16 mV (32 segments of 1 mV) through 20 ohm
Vrl rl 0 {0.09 - 16m}
Rrl rl vrefl 20
Vrh rh 0 {0.09 + 16m}
Rrh rh vrefh 20
* trim code 10000 and the static controls, through 1 kohm
Rt4 vdd t4 1k
Rt3 vss t3 1k
Rt2 vss t2 1k
Rt1 vss t1 1k
Rt0 vss t0 1k
Rceq vss caleq 1k
Rsel vss sel 1k
Rwe vss we 1k
Rdin vss din 1k
* wordlines: A0 in k = 2 and 4, A1 in k = 3; B held low
Vwl0a wl0as 0 pwl(0 0 {wu(rk(2))} 0 {wu(rk(2))+50p} {vdd} {wd(rk(2))} {vdd} {wd(rk(2))+50p} 0
+ {wu(rk(4))} 0 {wu(rk(4))+50p} {vdd} {wd(rk(4))} {vdd} {wd(rk(4))+50p} 0)
Rwl0a wl0as wl0a 200
Vwl1a wl1as 0 pwl(0 0 {wu(rk(3))} 0 {wu(rk(3))+50p} {vdd} {wd(rk(3))} {vdd} {wd(rk(3))+50p} 0)
Rwl1a wl1as wl1a 200
Rwl0b vss wl0b 200
Rwl1b vss wl1b 200
Xcol wl0a wl1a wl0b wl1b sel we din clk t4 t3 t2 t1 t0 vrefl vrefh caleq q qb vdd vss column
* Q and QB: the calibration logic's input and a few fF of wire
Cq q 0 5f
Cqb qb 0 5f
.ic v(xcol.xbca.xc0.q)={vdd} v(xcol.xbca.xc0.q_bar)=0 v(xcol.xbca.xc1.q)=0 v(xcol.xbca.xc1.q_bar)={vdd}
.ic v(xcol.xbcb.xc0.q)=0 v(xcol.xbcb.xc0.q_bar)={vdd} v(xcol.xbcb.xc1.q)=0 v(xcol.xbcb.xc1.q_bar)={vdd}
.save v(vdd) v(clk) v(q) v(wl0a) v(wl1a) v(xcol.blm) v(xcol.blmb)
.control
set num_threads=1
* TSTEP 10 ps: the figure is a delay, read from crossings
tran 10p 21n
let hv = v(vdd)[0]/2
* k = 3: wordline A1 rises, CLK falls (fall 4), Q falls
let twf = -1
let tcf = -1
let tqf = -1
meas tran twf when v(wl1a)=$&hv rise=1
meas tran tcf when v(clk)=$&hv fall=4
if twf gt 0
  meas tran tqf when v(q)=$&hv fall=1 td=$&twf
end
* k = 4: wordline A0 rises the second time, CLK falls (fall 5), Q rises
let twr = -1
let tcr = -1
let tqr = -1
meas tran twr when v(wl0a)=$&hv rise=2
meas tran tcr when v(clk)=$&hv fall=5
if twr gt 0
  meas tran tqr when v(q)=$&hv rise=1 td=$&twr
end
* Q must cross inside its own cycle: after its CLK fall and before the next CLK rise (rises 5, 6)
let tnf = -1
let tnr = -1
meas tran tnf when v(clk)=$&hv rise=5
meas tran tnr when v(clk)=$&hv rise=6
let okf = (tqf gt tcf) and (tqf lt tnf) and (twf gt 0) and (tcf gt 0)
let okr = (tqr gt tcr) and (tqr lt tnr) and (twr gt 0) and (tcr gt 0)
let t_wl_q_fall_ns = (tqf - twf)*1e9
let t_wl_q_rise_ns = (tqr - twr)*1e9
* the worse of the two reads: a*(a >= b) + b*(b > a)
let wcf = (tcf - twf)*1e9
let wcr = (tcr - twr)*1e9
let t_wlrise_clkfall_ns = wcf*(wcf ge wcr) + wcr*(wcr gt wcf)
let cqf = (tqf - tcf)*1e9
let cqr = (tqr - tcr)*1e9
let t_clkfall_q_ns = cqf*(cqf ge cqr) + cqr*(cqr gt cqf)
if okf and okr
  let t_wl_q_ns = t_wl_q_fall_ns*(t_wl_q_fall_ns ge t_wl_q_rise_ns) + t_wl_q_rise_ns*(t_wl_q_rise_ns gt t_wl_q_fall_ns)
  print t_wl_q_ns
else
  echo "access: a read did not change Q within its cycle (okf $&okf, okr $&okr): no t_wl_q_ns"
end
print t_wlrise_clkfall_ns
print t_clkfall_q_ns
print t_wl_q_fall_ns
print t_wl_q_rise_ns
.endc
.end
