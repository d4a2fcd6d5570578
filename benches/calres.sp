calres: residual offset of sa_core after start-up calibration by calfsm, in one transient
* sa_core with trimdac, driven by calfsm (rtl/calfsm.sv in ngspice through d_cosim and Icarus,
* benches/calfsm_cosim.inc; run `make build/calfsm.vvp` first). CALEQ = NOT CAL_DONE through a kit
* inverter, as in the column: high through the calibration (trimdac's half step), low once the
* code holds.
* Input: each bitline is a source at the supply through 1 kohm into 70 fF (one bitline's estimated
* load). The read's differential vd (= INP - INN) is applied only while sa_core's own PCHB is high,
* so every storage sees equal inputs. Bitlines only fall from the supply: vd > 0 lowers INN by vd,
* vd < 0 lowers INP by |vd|; the read's common mode then sits |vd|/2 below the supply.
* Start-up: RST_N low, released at 4.2 ns (CLK low, one cycle after the start), CAL high; the first
* CLK fall after the release is f1 (5.7 ns) and CAL_DONE rises after f22 (89.7 ns). Through the
* calibration vd = 0 (equal inputs, as in a read with every wordline low).
* Residual: once the code holds, two interleaved successive-approximation searches of the trip
* point (benches/search2.inc): reads that follow a decision of 1 go to search A, reads that follow
* a 0 to search B; 8 mV first step, ten decisions each: range +-15.98 mV, last step 0.016 mV.
* The evaluation at f23 (the first of the held code) is the first search read. Q is read before
* each next CLK rise (three bench windows 0.30..0.02 ns before it; the bench checks Q did not change
* inside them). The run stops at the CLK rise after both searches have their ten decisions (at
* most 28 reads, 204.6 ns).
* Figures (all from this simulation):
*   vres_mv          |(tripA + tripB)/2|, INP - INN, after calibration (mV); the row's figure
*   vres_signed_mv   that mean with its sign (mV)
*   hyst_mv          |tripA - tripB|: the shift of the trip point by the previous decision (mV)
*   tripa_mv, tripb_mv  the two trip points (after a 1, after a 0; mV, shown)
*   cal_code         final code 0..31 from T4..T0 at trimdac's pins, at the end
*   vbpn_mv          VBP - VBN at the end (mV): the held code's trim on the plate taps
*   t_cal_done_ns    RST_N rising (half supply) to CAL_DONE rising
*   t_code_ns        CLK falling (f6, the first fall at which T[4:0] must change: bit 3 set) to the
*                    first T bit crossing half supply at trimdac's pins
*   t_phib_ns        the same CLK fall to sa_core's phib rising (plates back on their taps)
*   code_before_phib 1 if t_code_ns < t_phib_ns: the new code lands while the plates are grounded,
*                    before the next storage
* No vres_mv or hyst_mv is printed if CAL_DONE never rises, a search did not take its ten
* decisions, either ended at its range (|value| > 15.9 mV: the trip point lies beyond it), a
* hand-over read decided the wrong way, Q changed inside a sampling window or a read's phases were
* not measured.
* Ideal elements here are the bench's stimulus only (sources, search integrators, windows); none
* is in the IP. CLK rises at 0.535 ns + 4 ns k (half supply); plain numbers throughout.
.include $ROOT/benches/calfsm_cosim.inc
.include $ROOT/benches/search2.inc
.save v(clk) v(vdd) v(vx) v(inp) v(inn) v(q) v(rst_n) v(done) v(caleq) v(t4) v(t3) v(t2) v(t1)
+ v(t0) v(vbp) v(vbn) v(xsa.phib) v(xsa.phil) v(pchb) v(m) v(na) v(nb) v(vda) v(vdb) v(fin)

Vdd vdd 0 {vdd}
Vss vss 0 0
* clock: 250 MHz, CLK high 1.2 ns, 70 ps edges, through 200 ohm
Vclk clks 0 pulse(0 {vdd} 0.5n 70p 70p 1.13n 4n)
Rclk clks clk 200
* reset: low from the start, released at 4.2 ns (CLK low), 70 ps edge, through 1 kohm
Vrst rsts 0 pwl(0 0 4.2n 0 4.27n {vdd})
Rrst rsts rst_n 1k
* calibration request: high throughout (read at f1)
Vcal cals 0 {vdd}
Rcal cals cal 1k

* references for the trim string: vbmid 0.09 V +- 16 mV (32 segments of 1 mV), through 20 ohm
Vrl vrls 0 {0.09 - 0.016}
Vrh vrhs 0 {0.09 + 0.016}
Rrl vrls vrefl 20
Rrh vrhs vrefh 20

* the read's input vx (from the searches; 0 until they start), gated by PCHB, one side falls
Bgate gate 0 V = min(max(v(pchb)/{vdd}, 0), 1)
Binp inps 0 V = {vdd} - max(-v(vx), 0)*v(gate)
Binn inns 0 V = {vdd} - max(v(vx), 0)*v(gate)
Rinp inps inp 1k
Rinn inns inn 1k
Cinp inp 0 70f
Cinn inn 0 70f

* ---- the searches: windows before each CLK rise (w1 values, w2 counts, w3 mode); they move
* from the window before CLK rise 24 (the decision of f23) and only while CAL_DONE is high ----
Vw1 w1 0 pulse(0 1 4.235n 10p 10p 0.07n 4n)
Vw2 w2 0 pulse(0 1 4.335n 10p 10p 0.07n 4n)
Vw3 w3 0 pulse(0 1 4.435n 10p 10p 0.07n 4n)
Venw enw 0 pwl(0 0 93n 0 93.01n 1)
Ben en 0 V = v(enw)*(v(done) > {vdd/2} ? 1 : 0)
xs q en w1 w2 w3 vx m vda vdb na nb search2 vhalf={vdd/2} s1=8m nd=10 pre=20m
* end of the run: both searches have their ten decisions and CLK has risen after the last
Bfin fin 0 V = (v(na) > 9.5 ? 1 : 0)*(v(nb) > 9.5 ? 1 : 0)*(v(clk) > {vdd/2} ? 1 : 0)

xsa inp inn vbp vbn clk pchb q qb vdd vss sa_core
xdac vrefl vrefh t4 t3 t2 t1 t0 caleq vbp vbn vdd vss trimdac
xfsm clk rst_n cal q t4 t3 t2 t1 t0 done vdd vss calfsm_x
* CALEQ inverter: drives trimdac's CALEQ gates (~3 fF); 2:1, w=1
XMQP caleq done vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQN caleq done vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PCHB's load in the column: pch x2 and wdrv gates (about 15 fF)
Cpchb pchb 0 15f
* Q drives calfsm's input (about 5 fF); QB the same load for balance
Cq q 0 5f
Cqb qb 0 5f
* CAL_DONE drives the CALEQ inverter and a few gates of the column's control
Cdone done 0 10f

.control
set num_threads=1
* at most 52 cycles; the run stops at the CLK rise after both searches have their ten decisions.
* TSTEP 50 ps: the error control sets the step through the edges (see benches/offset.sp)
stop when v(fin) > 0.5
tran 50p 204.6n
let hv = v(vdd)[0] / 2
let tenth = v(vdd)[0] / 10
let nend = length(v(vda)) - 1
* ---- calibration ----
let t_rel = -1
let t_done = -1
meas tran t_rel when v(rst_n)=$&hv rise=1
meas tran t_done when v(done)=$&hv rise=1
let cal_ok = (t_rel gt 0) and (t_done gt t_rel)
if cal_ok
  let t_cal_done_ns = (t_done - t_rel) * 1e9
  print t_cal_done_ns
else
  echo "calres: CAL_DONE never rose: no residual"
end
let cal_code = 16*(v(t4)[nend] gt hv) + 8*(v(t3)[nend] gt hv) + 4*(v(t2)[nend] gt hv) + 2*(v(t1)[nend] gt hv) + (v(t0)[nend] gt hv)
let vbpn_mv = (v(vbp)[nend] - v(vbn)[nend]) * 1000
print cal_code vbpn_mv
* ---- search reads r = 23..nr (cycle r rises at CLK rise r + 1; its decision is read before
* rise r + 2, the run's last rise for r = nr) ----
meas tran tlast when v(clk)=$&hv rise=last
let nr = floor((tlast - 0.535e-9)/4e-9 + 0.5) - 1
let nmiss = 0
let n_wrong_hand = 0
let n_unsettled = 0
let r = 23
while r le nr
  let kr = r + 1
  let kn = r + 2
  let tr = -1
  let tn = -1
  let tpl = -1
  meas tran tr when v(clk)=$&hv rise=$&kr
  meas tran tn when v(clk)=$&hv rise=$&kn
  if tr gt 0
    meas tran tpl when v(xsa.phil)=$&tenth rise=1 td=$&tr
  end
  if (tr gt 0) and (tn gt tr) and (tpl gt tr) and (tpl lt tn)
    let tq0 = tn - 0.30e-9
    meas tran mr find v(m) at=$&tr
    meas tran nar find v(na) at=$&tr
    meas tran nbr find v(nb) at=$&tr
    meas tran vxr find v(vx) at=$&tpl
    meas tran q0 find v(q) at=$&tq0
    meas tran q1 find v(q) at=$&tn
    let dec = q1 gt hv
    if (q0 gt hv) ne dec
      let n_unsettled = n_unsettled + 1
    end
    if (mr gt 0.5) and (nar ge 9.5) and dec
      let n_wrong_hand = n_wrong_hand + 1
    end
    if (mr le 0.5) and (nbr ge 9.5) and (dec eq 0)
      let n_wrong_hand = n_wrong_hand + 1
    end
    let s_a = (mr gt 0.5) and (nar lt 9.5)
    let s_b = (mr le 0.5) and (nbr lt 9.5)
    let vxr_mv = vxr*1e3
    echo "calres: read $&r: A $&s_a B $&s_b, vx $&vxr_mv mV, Q $&dec"
  else
    let nmiss = nmiss + 1
    echo "calres: read $&r: phases not measured"
  end
  let r = r + 1
end
let n_reads_a = min(floor(v(na)[nend] + 0.5), 10)
let n_reads_b = min(floor(v(nb)[nend] + 0.5), 10)
let tripa_mv = v(vda)[nend]*1e3
let tripb_mv = v(vdb)[nend]*1e3
print n_reads_a n_reads_b n_wrong_hand n_unsettled nmiss
let sok = cal_ok and (nmiss eq 0) and (n_wrong_hand eq 0) and (n_unsettled eq 0) and (n_reads_a ge 10) and (n_reads_b ge 10)
if (abs(tripa_mv) gt 15.9) or (abs(tripb_mv) gt 15.9)
  echo "calres: a search ended at its +-16 mV range (A $&tripa_mv, B $&tripb_mv mV): no trip point"
  let sok = 0
end
if sok
  let vres_signed_mv = (tripa_mv + tripb_mv)/2
  let vres_mv = abs(vres_signed_mv)
  let hyst_mv = abs(tripb_mv - tripa_mv)
  print tripa_mv tripb_mv
  print vres_mv vres_signed_mv hyst_mv
else
  echo "calres: the searches did not complete (see the counts above): no vres_mv, no hyst_mv"
end
* ---- DR4: at f6 (the 7th CLK fall from the start) T3 must rise; the code lands before phib ----
let tf6 = -1
meas tran tf6 when v(clk)=$&hv fall=7
if tf6 gt 0
  meas tran b4f find v(t4) at=$&tf6
  meas tran b3f find v(t3) at=$&tf6
  meas tran b2f find v(t2) at=$&tf6
  meas tran b1f find v(t1) at=$&tf6
  meas tran b0f find v(t0) at=$&tf6
  * number of T bits that differ from their state at f6, by their half-supply crossings
  let dcode = abs((v(t4) gt hv) - (b4f gt hv)) + abs((v(t3) gt hv) - (b3f gt hv)) + abs((v(t2) gt hv) - (b2f gt hv)) + abs((v(t1) gt hv) - (b1f gt hv)) + abs((v(t0) gt hv) - (b0f gt hv))
  let tcode = -1
  let tphib = -1
  meas tran tcode when dcode=0.5 rise=1 td=$&tf6
  meas tran tphib when v(xsa.phib)=$&hv rise=1 td=$&tf6
  if (tcode gt tf6) and (tphib gt tf6)
    let t_code_ns = (tcode - tf6) * 1e9
    let t_phib_ns = (tphib - tf6) * 1e9
    let code_before_phib = t_code_ns lt t_phib_ns
    print t_code_ns t_phib_ns code_before_phib
  end
end
.endc
.end
