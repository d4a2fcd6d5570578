offset: input-referred offset of sa_core before trim, two interleaved searches (after a 1, after a 0)
* sa_core with trimdac at the mid code 10000 (VBP - VBN = +1 mV at the taps), CALEQ low,
* cancellation active.
* Input: each bitline is a source at the common mode vicm through 1 kohm into 70 fF (one bitline's
* estimated load). The read's differential vd (= INP - INN) is applied only while sa_core's own
* PCHB is high (the bitlines are released; precharge off), so every storage sees equal inputs.
* Bitlines only fall from their precharge level: vd > 0 lowers INN by vd, vd < 0 lowers INP by
* |vd|, the other side stays at vicm; the common mode of a read then sits |vd|/2 below vicm.
* Search (benches/search2.inc): every read of the run is a decision of one of two
* successive-approximation searches, chosen by the decision before it: search A takes the reads that follow a decision of 1 (the
* previous input lay above the trip point: A approaches from above), search B those that follow
* a 0 (from below). Each search has its own value (vdA, vdB) and its own count of decisions (nA,
* nB); its n-th decision moves its value against Q by 20 mV / 2^(n-1) (Q = 1: the trip point lies
* below). Ten decisions each: range +-39.96 mV (5 sigma of the 8 mV limit), last step 0.039 mV.
* A search that has its ten decisions hands the next read that falls to it to the other: a
* read at -48 mV after a 1 (must decide 0), +48 mV after a 0 (must decide 1).
* Q is read where it has settled, in CLK low just before the next CLK rise, in three bench windows
* that end 20 ps before it: 0.30..0.22 ns before the rise the searches' values move by Q; 0.20..0.12
* ns the counts step; 0.10..0.02 ns the mode m (which search takes the next read) takes Q. The
* bench checks that Q at the first window equals Q at the CLK rise, for every read (a decision
* still moving there is not settled: no figure).
* Reads: cycle r rises at 0.535 ns + 4 ns r (CLK through half supply); cycle 0 evaluates an unstored
* start and moves nothing; reads 1..nr are the searches. The run stops at the CLK rise after both
* searches have their ten decisions (at most 28 reads, 116.6 ns, with both trip points in range).
* Latch fire: phil rising through a tenth of the supply, where the latch's tail starts to conduct
* (at half supply Di is already falling by the latch's own kick and the figure follows the step).
* Figures, all from this simulation, by sa_core's phases (v(xsa.NAME)):
*   vos_mv      (tripA + tripB)/2, INP - INN (mV); the offset row takes its sigma over the samples
*   hyst_mv     |tripA - tripB|: the shift of the trip point by the previous decision (mV)
*   hyst_signed_mv  tripB - tripA (positive: a read after a 0 needs more input to decide 1)
*   tripa_mv, tripb_mv  the two trip points (mV, shown)
*   a_gain      small-input gain A = 1 - (share of an input change that the frozen sources follow):
*               1 - d(sp - sn)/d(vin) at phib falling (evaluation starts), vin = v(INP) - v(INN)
*               there, from the decision reads of the largest and the smallest vin
*   g1          first-stage gain d(Di- - Di+)/d(vin) at latch fire, same two reads
*   di_drop_mv  VDD - (Di+ + Di-)/2 at latch fire, the larger over the last decision read of
*               each search (both near the trip point)
*   di_room_mv  Di's room above its source at latch fire: min of v(dip) - v(sp), v(din) - v(sn)
*               at latch fire, over the same two reads
*   n_reads_a, n_reads_b  decisions taken by each search (10 each expected; shown)
* No figure of a search is printed if a search did not take its ten decisions, if either ended
* at its range (|value| > 39.8 mV), if a hand-over read decided the wrong way or if Q changed
* inside a sampling window; no gain or Di figure if a measure failed (every measure is preset to
* a sentinel and checked).
* Ideal elements here are the bench's stimulus only (sources, search integrators, windows); none
* is in the IP. Plain numbers in the windows: CLK rises at 0.535 ns + 4 ns k.
.save v(clk) v(vdd) v(vx) v(inp) v(inn) v(q) v(pchb) v(m) v(na) v(nb) v(vda) v(vdb) v(fin)
+ v(xsa.sp) v(xsa.sn) v(xsa.dip) v(xsa.din) v(xsa.phib) v(xsa.phil)

Vdd vdd 0 {vdd}
Vss vss 0 0
* clock: 250 MHz, CLK high 1.2 ns, 70 ps edges, through 200 ohm
Vclk clks 0 pulse(0 {vdd} 0.5n 70p 70p 1.13n 4n)
Rclk clks clk 200

* references for the trim string: vbmid 0.09 V +- 16 mV (32 segments of 1 mV), through 20 ohm
Vrl vrls 0 {0.09 - 0.016}
Vrh vrhs 0 {0.09 + 0.016}
Rrl vrls vrefl 20
Rrh vrhs vrefh 20
* trim code 10000 and CALEQ low, through 1 kohm
Rt4 vdd t4 1k
Rt3 0 t3 1k
Rt2 0 t2 1k
Rt1 0 t1 1k
Rt0 0 t0n 1k
Rceq 0 caleq 1k

* the read's input vx, gated by PCHB (0 while the precharge is on), one side falls
Bgate gate 0 V = min(max(v(pchb)/{vdd}, 0), 1)
Binp inps 0 V = {vicm} - max(-v(vx), 0)*v(gate)
Binn inns 0 V = {vicm} - max(v(vx), 0)*v(gate)
Rinp inps inp 1k
Rinn inns inn 1k
Cinp inp 0 70f
Cinn inn 0 70f

* ---- the two searches (benches/search2.inc): windows before each CLK rise, w1 values, w2
* counts, w3 mode; en from read 1's decision on; 20 mV first step, ten decisions each ----
.include $ROOT/benches/search2.inc
Vw1 w1 0 pulse(0 1 4.235n 10p 10p 0.07n 4n)
Vw2 w2 0 pulse(0 1 4.335n 10p 10p 0.07n 4n)
Vw3 w3 0 pulse(0 1 4.435n 10p 10p 0.07n 4n)
Ven en 0 pwl(0 0 7.5n 0 7.51n 1)
xs q en w1 w2 w3 vx m vda vdb na nb search2 vhalf={vdd/2} s1=20m nd=10 pre=48m
* end of the run: both searches have their ten decisions and CLK has risen after the last
Bfin fin 0 V = (v(na) > 9.5 ? 1 : 0)*(v(nb) > 9.5 ? 1 : 0)*(v(clk) > {vdd/2} ? 1 : 0)

xsa inp inn vbp vbn clk pchb q qb vdd vss sa_core
xdac vrefl vrefh t4 t3 t2 t1 t0n caleq vbp vbn vdd vss trimdac
* PCHB's load in the column: pch x2 and wdrv gates (about 15 fF)
Cpchb pchb 0 15f
* Q and QB drive the calibration logic's input: 5 fF each
Cq q 0 5f
Cqb qb 0 5f

.control
set num_threads=1
* at most 29 cycles; the run stops at the CLK rise after both searches have their ten decisions.
* TSTEP 25 ps, the error control sets the step through the edges. Checked on the schematic core of
* 29c1fde at tt, vicm = vdd, against 12.5 ps: the trip points agree within 0.06 mV at 12.5, 25 and
* 50 ps, but G1 reads 2.785 / 2.864 / 3.163, di_drop 217 / 234 / 305 mV and di_room 589 / 570 /
* 495 mV (the latch fires 42 ps late at 50 ps), so 50 ps is too coarse for the Di figures; 25 ps
* costs about 1.2 times 50 ps. A cap on the step above TSTEP (75 ps and more) moves the trip points
* by mV (notes/304)
stop when v(fin) > 0.5
tran 25p 116.6n
let hv = v(vdd)[0]/2
let tenth = v(vdd)[0]/10
let vsup = v(vdd)[0]
let nend = length(v(vda)) - 1
let dsrc = v(xsa.sp) - v(xsa.sn)
let ddi = v(xsa.din) - v(xsa.dip)
let vpin = v(inp) - v(inn)
let roomp = v(xsa.dip) - v(xsa.sp)
let roomn = v(xsa.din) - v(xsa.sn)
let dicm = vsup - (v(xsa.dip) + v(xsa.din))/2
* ---- each read r = 1..nr: its search, input and decision, by the phases; read r's decision is
* sampled before CLK rise r + 2 (the run's last rise) ----
meas tran tlast when v(clk)=$&hv rise=last
let nr = floor((tlast - 0.535e-9)/4e-9 + 0.5) - 1
print nr
let rvin = vector(29)
let rsrc = vector(29)
let rddi = vector(29)
let rdec = vector(29)
let nmiss = 0
let n_wrong_hand = 0
let n_unsettled = 0
let last_a = -1
let last_b = -1
let r = 1
while r le nr
  let kr = r + 1
  let kn = r + 2
  let tr = -1
  let tn = -1
  let tpb = -1
  let tpl = -1
  meas tran tr when v(clk)=$&hv rise=$&kr
  meas tran tn when v(clk)=$&hv rise=$&kn
  if tr gt 0
    meas tran tpb when v(xsa.phib)=$&hv fall=1 td=$&tr
    meas tran tpl when v(xsa.phil)=$&tenth rise=1 td=$&tr
  end
  let ok = (tr gt 0) and (tn gt tr) and (tpb gt tr) and (tpl gt tpb) and (tpl lt tn)
  if ok
    let tq0 = tn - 0.30e-9
    meas tran mr find v(m) at=$&tr
    meas tran nar find v(na) at=$&tr
    meas tran nbr find v(nb) at=$&tr
    meas tran vxr find v(vx) at=$&tpl
    meas tran q0 find v(q) at=$&tq0
    meas tran q1 find v(q) at=$&tn
    meas tran vinb find vpin at=$&tpb
    meas tran srcb find dsrc at=$&tpb
    meas tran vinl find vpin at=$&tpl
    meas tran ddil find ddi at=$&tpl
    let rvin[r] = vinb
    let rsrc[r] = srcb
    let rddi[r] = ddil
    let dec = q1 gt hv
    if (q0 gt hv) ne dec
      let n_unsettled = n_unsettled + 1
    end
    let isa = (mr gt 0.5) and (nar lt 9.5)
    let isb = (mr le 0.5) and (nbr lt 9.5)
    let rdec[r] = isa or isb
    if (mr gt 0.5) and (nar ge 9.5) and dec
      let n_wrong_hand = n_wrong_hand + 1
    end
    if (mr le 0.5) and (nbr ge 9.5) and (dec eq 0)
      let n_wrong_hand = n_wrong_hand + 1
    end
    if isa and (nar gt 8.5)
      let last_a = tpl
    end
    if isb and (nbr gt 8.5)
      let last_b = tpl
    end
    let vxr_mv = vxr*1e3
    let vinl_mv = vinl*1e3
    let s_a = isa
    let s_b = isb
    echo "offset: read $&r: A $&s_a B $&s_b, vx $&vxr_mv mV, INP - INN at fire $&vinl_mv mV, Q $&dec"
  else
    let nmiss = nmiss + 1
    echo "offset: read $&r: phases not measured"
  end
  let r = r + 1
end
let n_reads_a = min(floor(v(na)[nend] + 0.5), 10)
let n_reads_b = min(floor(v(nb)[nend] + 0.5), 10)
let tripa_mv = v(vda)[nend]*1e3
let tripb_mv = v(vdb)[nend]*1e3
print n_reads_a n_reads_b n_wrong_hand n_unsettled nmiss
* ---- the searches' figures ----
let sok = (nmiss eq 0) and (n_wrong_hand eq 0) and (n_unsettled eq 0) and (n_reads_a ge 10) and (n_reads_b ge 10)
if (abs(tripa_mv) gt 39.8) or (abs(tripb_mv) gt 39.8)
  echo "offset: a search ended at its +-40 mV range (A $&tripa_mv, B $&tripb_mv mV): no trip point"
  let sok = 0
end
if sok
  let vos_mv = (tripa_mv + tripb_mv)/2
  let hyst_signed_mv = tripb_mv - tripa_mv
  let hyst_mv = abs(hyst_signed_mv)
  print tripa_mv tripb_mv
  print vos_mv hyst_mv hyst_signed_mv
else
  echo "offset: a search did not complete (see the counts above): no vos_mv, no hyst_mv"
end
* ---- gains from the decision reads of the largest and smallest input ----
let rhi = -1
let rlo = -1
let vhi = -1
let vlo = 1
let r = 1
while r le nr
  if rdec[r]
    if rvin[r] gt vhi
      let vhi = rvin[r]
      let rhi = r
    end
    if rvin[r] lt vlo
      let vlo = rvin[r]
      let rlo = r
    end
  end
  let r = r + 1
end
if (nmiss eq 0) and (rhi gt 0) and (rlo gt 0) and ((vhi - vlo) gt 5e-3)
  let a_gain = 1 - (rsrc[rhi] - rsrc[rlo])/(vhi - vlo)
  let g1 = (rddi[rhi] - rddi[rlo])/(vhi - vlo)
  let vspan_mv = (vhi - vlo)*1e3
  print a_gain g1 vspan_mv
else
  echo "offset: no two decision reads 5 mV apart were measured: no a_gain, no g1"
end
* ---- Di at latch fire, last decision read of each search ----
if (last_a gt 0) and (last_b gt 0)
  meas tran dra find dicm at=$&last_a
  meas tran drb find dicm at=$&last_b
  meas tran rpa find roomp at=$&last_a
  meas tran rna find roomn at=$&last_a
  meas tran rpb find roomp at=$&last_b
  meas tran rnb find roomn at=$&last_b
  let di_drop_mv = max(dra, drb)*1e3
  let di_room_mv = min(min(rpa, rna), min(rpb, rnb))*1e3
  print di_drop_mv di_room_mv
else
  echo "offset: a search's last decision read was not measured: no di_drop_mv, no di_room_mv"
end
.endc
.end
