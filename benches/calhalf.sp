calhalf: the trim's half step, a calibration whose trip point lies just under a code boundary
* sa_core with trimdac and calfsm (rtl/calfsm.sv in ngspice through d_cosim, benches/calfsm_cosim.inc;
* run `make build/calfsm.vvp` first), in one transient of two parts.
* CALEQ = NOR(CAL_DONE, HOLD) from kit transistors: HOLD high in part 1 keeps CALEQ low (no half
* step: the search ends at the largest code whose decision is 0, so the residual trip point r0
* lies between 0 and one input-referred step s above it); HOLD low in part 2 makes CALEQ = NOT
* CAL_DONE, as in the column (the half step acts through the search).
* Input: each bitline a source at the supply through 1 kohm into 70 fF; the read's differential
* (INP - INN) applied only while sa_core's PCHB is high, on one side (bitlines only fall: a
* positive value lowers INN, a negative one INP; the common mode then sits |value|/2 lower).
*   part 1  RST_N released at 4.2 ns, CAL high, calibration with zero input; from the CLK fall
*           f23 two interleaved searches (benches/search2.inc: after a 1, after a 0; 2 mV first
*           step, seven decisions each, range +-3.97 mV, last step 0.031 mV) find r0, their mean.
*   part 2  RST_N low from 176.2 to 180.2 ns (CLK low), then a second calibration and the same
*           searches. From 178 ns on, every read (the calibration's too) carries the injected
*           offset vinj = r0 - 0.85 * 1.92 mV (1.92 mV: the step at g = 0.96), so the trip point
*           the second calibration must trim sits 0.85 of a step above the truncated code's, just
*           under the next code boundary: without the half step the residual would be about
*           0.85 s (1.6 mV); with it the held code is the next one and the residual about 0.15 s.
* Q is read before each next CLK rise (bench windows 0.30..0.02 ns before it; the bench checks Q
* did not change inside them). The run stops at the CLK rise after part 2's searches are done.
* Figures (all from this simulation):
*   vres_mv          |residual trip point of part 2| (INP - INN of the bench's read, vinj
*                    included): the half_step_residual row's figure, mV
*   vres_signed_mv   with its sign, mV
*   r0_mv            the truncated residual of part 1, mV (shown; 0 < r0 < 2.2 mV expected)
*   vinj_mv          the injected offset of part 2, mV (shown)
*   code1, code2     the held codes of parts 1 and 2 (code2 = code1 + 1 expected with the half step)
*   trunc_mv         0.85 * 1.92 mV: the residual a search without the half step would leave
*   hyst1_mv, hyst2_mv  |tripA - tripB| of each part (shown)
* No figure if a calibration did not finish, a search did not take its decisions or ended at its
* range (|value| > 3.95 mV), a hand-over read decided wrong, Q changed inside a sampling window,
* or r0 lies outside 0..2.2 mV (the case could not be placed under a boundary).
* Ideal elements here are the bench's stimulus only; none is in the IP. CLK rises at
* 0.535 ns + 4 ns k (half supply); plain numbers throughout.
.include $ROOT/benches/calfsm_cosim.inc
.include $ROOT/benches/search2.inc
.save v(clk) v(vdd) v(vx) v(q) v(rst_n) v(done) v(caleq) v(hold) v(t4) v(t3) v(t2) v(t1) v(t0)
+ v(xsa.phil) v(pchb) v(vinj) v(fin) v(m1) v(na1) v(nb1) v(vda1) v(vdb1) v(m2) v(na2) v(nb2)
+ v(vda2) v(vdb2)

Vdd vdd 0 {vdd}
Vss vss 0 0
* clock: 250 MHz, CLK high 1.2 ns, 70 ps edges, through 200 ohm
Vclk clks 0 pulse(0 {vdd} 0.5n 70p 70p 1.13n 4n)
Rclk clks clk 200
* reset: released at 4.2 ns; low again 176.2 .. 180.2 ns (part 2); 70 ps edges, through 1 kohm
Vrst rsts 0 pwl(0 0 4.2n 0 4.27n {vdd} 176.2n {vdd} 176.27n 0 180.2n 0 180.27n {vdd})
Rrst rsts rst_n 1k
Vcal cals 0 {vdd}
Rcal cals cal 1k
* HOLD: high through part 1, low from 177 ns (while RST_N is low)
Vhold holds 0 pwl(0 {vdd} 177n {vdd} 177.07n 0)
Rhold holds hold 1k

* references for the trim string: vbmid 0.09 V +- 16 mV (32 segments of 1 mV), through 20 ohm
Vrl vrls 0 {0.09 - 0.016}
Vrh vrhs 0 {0.09 + 0.016}
Rrl vrls vrefl 20
Rrh vrhs vrefh 20

* ---- searches: windows before each CLK rise; part 1 from 93 ns, part 2 from 269 ns, each only
* while CAL_DONE is high ----
Vw1 w1 0 pulse(0 1 4.235n 10p 10p 0.07n 4n)
Vw2 w2 0 pulse(0 1 4.335n 10p 10p 0.07n 4n)
Vw3 w3 0 pulse(0 1 4.435n 10p 10p 0.07n 4n)
Venw1 enw1 0 pwl(0 0 93n 0 93.01n 1)
Venw2 enw2 0 pwl(0 0 269n 0 269.01n 1)
Ben1 en1 0 V = v(enw1)*(v(done) > {vdd/2} ? 1 : 0)
Ben2 en2 0 V = v(enw2)*(v(done) > {vdd/2} ? 1 : 0)
xs1 q en1 w1 w2 w3 vx1 m1 vda1 vdb1 na1 nb1 search2 vhalf={vdd/2} s1=2m nd=7 pre=6m
xs2 q en2 w1 w2 w3 vx2 m2 vda2 vdb2 na2 nb2 search2 vhalf={vdd/2} s1=2m nd=7 pre=6m
* part 2 (from 178 ns): the injected offset from part 1's mean trip point, and part 2's input
Vph2 ph2 0 pwl(0 0 178n 0 178.01n 1)
Bvinj vinj 0 V = v(ph2)*((v(vda1) + v(vdb1))/2 - 0.85*1.92e-3)
Bvx vx 0 V = (1 - v(ph2))*v(vx1) + v(ph2)*(v(vx2) + v(vinj))
* end of the run: part 2's searches have their decisions and CLK has risen after the last
Bfin fin 0 V = (v(na2) > 6.5 ? 1 : 0)*(v(nb2) > 6.5 ? 1 : 0)*(v(clk) > {vdd/2} ? 1 : 0)

* the read's input, gated by PCHB, one side falls
Bgate gate 0 V = min(max(v(pchb)/{vdd}, 0), 1)
Binp inps 0 V = {vdd} - max(-v(vx), 0)*v(gate)
Binn inns 0 V = {vdd} - max(v(vx), 0)*v(gate)
Rinp inps inp 1k
Rinn inns inn 1k
Cinp inp 0 70f
Cinn inn 0 70f

xsa inp inn vbp vbn clk pchb q qb vdd vss sa_core
xdac vrefl vrefh t4 t3 t2 t1 t0 caleq vbp vbn vdd vss trimdac
xfsm clk rst_n cal q t4 t3 t2 t1 t0 done vdd vss calfsm_x
* CALEQ = NOR(CAL_DONE, HOLD): series PMOS w=2 each, parallel NMOS w=1 each; drives trimdac's
* CALEQ gates (~3 fF)
XMQP1 xq done vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQP2 caleq hold xq vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQN1 caleq done vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQN2 caleq hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cpchb pchb 0 15f
Cq q 0 5f
Cqb qb 0 5f
Cdone done 0 10f

.control
set num_threads=1
stop when v(fin) > 0.5
tran 50p 352.6n
let hv = v(vdd)[0] / 2
let tenth = v(vdd)[0] / 10
let nend = length(v(vda1)) - 1
meas tran tlast when v(clk)=$&hv rise=last
let nlast = floor((tlast - 0.535e-9)/4e-9 + 0.5) - 1
* ---- held codes: part 1 at 175 ns, part 2 at the end ----
let t1c = 175e-9
meas tran c4 find v(t4) at=$&t1c
meas tran c3 find v(t3) at=$&t1c
meas tran c2 find v(t2) at=$&t1c
meas tran c1 find v(t1) at=$&t1c
meas tran c0 find v(t0) at=$&t1c
let code1 = 16*(c4 gt hv) + 8*(c3 gt hv) + 4*(c2 gt hv) + 2*(c1 gt hv) + (c0 gt hv)
let code2 = 16*(v(t4)[nend] gt hv) + 8*(v(t3)[nend] gt hv) + 4*(v(t2)[nend] gt hv) + 2*(v(t1)[nend] gt hv) + (v(t0)[nend] gt hv)
let t_d1 = -1
let t_d2 = -1
meas tran t_d1 when v(done)=$&hv rise=1
meas tran t_d2 when v(done)=$&hv rise=2
let cal_ok = (t_d1 gt 0) and (t_d1 lt 175e-9) and (t_d2 gt 180e-9)
print code1 code2 cal_ok
* ---- the reads of each part's searches: part 1 reads 23..42, part 2 reads 67..nlast ----
let nmiss = 0
let n_wrong_hand = 0
let n_unsettled = 0
foreach ph 1 2
  if $ph eq 1
    let r = 23
    let rend = 42
  else
    let r = 67
    let rend = nlast
  end
  while r le rend
    let kr = r + 1
    let kn = r + 2
    let tr = -1
    let tn = -1
    meas tran tr when v(clk)=$&hv rise=$&kr
    meas tran tn when v(clk)=$&hv rise=$&kn
    if (tr gt 0) and (tn gt tr)
      let tq0 = tn - 0.30e-9
      meas tran mr find v(m$ph) at=$&tr
      meas tran nar find v(na$ph) at=$&tr
      meas tran nbr find v(nb$ph) at=$&tr
      meas tran q0 find v(q) at=$&tq0
      meas tran q1 find v(q) at=$&tn
      let dec = q1 gt hv
      if (q0 gt hv) ne dec
        let n_unsettled = n_unsettled + 1
      end
      if (mr gt 0.5) and (nar ge 6.5) and (nar lt 20) and dec
        let n_wrong_hand = n_wrong_hand + 1
      end
      if (mr le 0.5) and (nbr ge 6.5) and (nbr lt 20) and (dec eq 0)
        let n_wrong_hand = n_wrong_hand + 1
      end
      meas tran vxr find v(vx) at=$&tn
      let vxr_mv = vxr*1e3
      echo "calhalf: part $ph read $&r: vx $&vxr_mv mV, Q $&dec"
    else
      let nmiss = nmiss + 1
    end
    let r = r + 1
  end
end
print n_wrong_hand n_unsettled nmiss
let na1e = floor(v(na1)[nend] + 0.5)
let nb1e = floor(v(nb1)[nend] + 0.5)
let na2e = floor(v(na2)[nend] + 0.5)
let nb2e = floor(v(nb2)[nend] + 0.5)
let a1 = v(vda1)[nend]*1e3
let b1 = v(vdb1)[nend]*1e3
let a2 = v(vda2)[nend]*1e3
let b2 = v(vdb2)[nend]*1e3
print a1 b1 a2 b2
let r0_mv = (a1 + b1)/2
let vinj_mv = v(vinj)[nend]*1e3
let trunc_mv = 0.85*1.92
let hyst1_mv = abs(a1 - b1)
let hyst2_mv = abs(a2 - b2)
let sok = cal_ok and (nmiss eq 0) and (n_wrong_hand eq 0) and (n_unsettled eq 0)
let sok = sok and (na1e ge 7) and (nb1e ge 7) and (na2e ge 7) and (nb2e ge 7)
if (abs(a1) gt 3.95) or (abs(b1) gt 3.95) or (abs(a2) gt 3.95) or (abs(b2) gt 3.95)
  echo "calhalf: a search ended at its +-4 mV range: no trip point"
  let sok = 0
end
if (r0_mv le 0) or (r0_mv ge 2.2)
  echo "calhalf: part 1's residual r0 = $&r0_mv mV is not within one step above 0: the case is not placed under a boundary"
  let sok = 0
end
print r0_mv vinj_mv trunc_mv hyst1_mv hyst2_mv
if sok
  let vres_signed_mv = (a2 + b2)/2
  let vres_mv = abs(vres_signed_mv)
  print vres_mv vres_signed_mv
else
  echo "calhalf: a check failed (see above): no vres_mv"
end
.endc
.end
