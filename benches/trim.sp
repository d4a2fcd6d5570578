* trim: input-referred gain, quantization, range and half step of the threshold trim (sa_core + trimdac)
* sa_core reads a static differential input vd at the supply common mode while trimdac drives its
* plates. Trip point vos(code): the vd at which Q changes (Q = 1 when INP > INN, so Q = 1 above the
* trip). Codes 0, 1, 15, 16, 30 and 31 held (CALEQ low) and code 16 in the search (CALEQ high).
* One step of a search is one short transient: CLK at 250 MHz, tCH 1.2 ns, 70 ps edges, through
* 200 ohm, starting high so that its first fall comes at once:
*   fall 1 (0.035 ns)  start-up evaluation (the sources come from the operating point, which
*                      followed the input: unused); the storage after it is the first real one
*   fall 2 (4.035 ns)  the previous decision, with vd + 0.3 V or vd - 0.3 V (a read's swing):
*                      Q = 1 or Q = 0, read at the next CLK rise (6.8 ns) and checked
*   fall 3 (8.035 ns)  the decision on vd, read on Q at the next CLK rise (10.8 ns)
* Each trip point is searched twice, once after a previous decision of each sign; the figure is
* the mean and the difference is printed as hysteresis.
* The input reaches sa_core as in a read: both inputs sit at the supply through 1 kohm into 70 fF
* (bitline-like load) and one side falls while PCHB is high (bitlines released), by vd on INN for
* a positive vd and by |vd| on INP for a negative one; the sides are equal again when PCHB falls.
* Searches (bisections), in this order, each from the results before it:
*   codes 0 and 31, first sign: +-48 mV, 10 halvings (0.094 mV)
*   codes 1, 15, 16, 30 and search-16, first sign: +-4 mV around the straight line through
*     vos(0) and vos(31), 7 halvings (0.0625 mV)
*   every code, second sign: +-6 mV around its first-sign trip point, 7 halvings (0.094 mV)
* A search whose bracket ends on one of its ends found no trip point: then no figure is printed and
* the rows fail as missing; so too when the held codes' trip points do not move one way with the
* code (a folded transfer). A transient whose Q could not be read, or whose previous decision
* did not take the sign it was driven to, does the same.
* The transient's step is bounded by TSTEP = 50 ps (one search step at code 16, run at 50, 100 and
* 200 ps: a decision 0.85 mV from its trip point came out wrong at 200 ps; 50 and 100 ps agreed).
* Static transfer: VBP - VBN at each of the 32 held codes (operating points, one run).
* Figures (all from this simulation, schematic):
*   vos0_mv vos1_mv vos15_mv vos16_mv vos30_mv vos31_mv   trip points, mean of both signs, mV
*   vos_s16_mv       trip point of code 16 in the search (CALEQ high), mV
*   hyst_mv          largest |first-sign - second-sign| trip point over all searched codes, mV
*   quant_mv         half the largest |vos(k+1) - vos(k)| over the pairs 0/1, 15/16 and 30/31
*   g                |vos(31) - vos(0)| / 62 mV: input-referred gain against the nominal step
*   g_lo, g_hi       input-referred gain against the static VBP - VBN, each half of the range
*   range_p_mv       |vos(31) - centre|, centre = (vos(15) + vos(16))/2 (the code-15.5 point)
*   range_n_mv       |vos(0) - centre|;  range_mv the smaller
*   half_step_pos    (vos_s16 - vos16)/(vos15 - vos16): where the search's code 16 trips between
*                    held codes 16 and 15 (0.5 is half way: the held code is then the nearest)
*   step_max_mv, dac_span_mv   static: largest step of VBP - VBN, and code 31 minus code 0
*   g_ok             1 if 0.92 <= g <= 1.0, else 0
.param vbmid=0.09
.param rref=20
.param tch=1.2n
.param tedge=70p
Vdd vdd 0 {vdd}
* references vbmid -+ 16 mV through 20 ohm each (reference buffers); they sink the plates' charge
Vrl rl 0 {vbmid-16m}
Rrl rl vrefl {rref}
Vrh rh 0 {vbmid+16m}
Rrh rh vrefh {rref}
* code bits and CALEQ: static levels through 1 kohm (set by alter)
Vt4 c4 0 0
Vt3 c3 0 0
Vt2 c2 0 0
Vt1 c1 0 0
Vt0 c0 0 0
Vce ce 0 0
Rt4 c4 t4 1k
Rt3 c3 t3 1k
Rt2 c2 t2 1k
Rt1 c1 t1 1k
Rt0 c0 t0 1k
Rce ce caleq 1k
Xdac vrefl vrefh t4 t3 t2 t1 t0 caleq vbp vbn vdd 0 trimdac
* clock: high at the operating point, first fall at once, then 250 MHz with tCH = 1.2 ns
Vclk clks 0 pulse({vdd} 0 0 {tedge} {tedge} {2.8n-tedge} 4n)
Rclk clks clk 200
* input: u = vd + s*0.3 V*w0, s = +-1 the previous decision's sign (Vps), w0 = 1 from 2.5 to
* 5.5 ns (the 2nd evaluation's read, from before CLK rises until after PCHB has fallen); a
* positive u lowers INN, a negative one INP, while PCHB is high
Vdv dv 0 0
Vps ps 0 0
Vw0 w0 0 pwl(0 0 2.5n 0 2.57n 1 5.5n 1 5.57n 0)
Binp inps 0 V = {vdd} - max(-(v(dv) + 0.3*v(ps)*v(w0)), 0)*v(pchb)/{vdd}
Binn inns 0 V = {vdd} - max(v(dv) + 0.3*v(ps)*v(w0), 0)*v(pchb)/{vdd}
Rinp inps inp 1k
Rinn inns inn 1k
Cinp inp 0 70f
Cinn inn 0 70f
Xsa inp inn vbp vbn clk pchb q qb vdd 0 sa_core
* loads: PCHB drives two precharge blocks and the write driver (~15 fF); Q, QB the logic (~10 fF)
Cpch pchb 0 15f
Cq q 0 10f
Cqb qb 0 10f
.save v(q) v(clk) v(vbp) v(vbn) v(vdd)
.control
set num_threads=1
op
let tmp = v(vdd)
set vh = "$&tmp"
let tmp = v(vdd)/2
set hv = "$&tmp"
* ---- static transfer: all 32 held codes, operating points ----
setplot const
let vd = vector(32)
let k = 0
while k < 32
  alter vt0 dc = (k % 2)*$vh
  alter vt1 dc = (floor(k/2) % 2)*$vh
  alter vt2 dc = (floor(k/4) % 2)*$vh
  alter vt3 dc = (floor(k/8) % 2)*$vh
  alter vt4 dc = (floor(k/16) % 2)*$vh
  op
  let tmp = (v(vbp) - v(vbn))*1e3
  set tv = "$&tmp"
  setplot const
  let vd[k] = $tv
  let k = k + 1
end
let st = vector(31)
let k = 0
while k < 31
  let st[k] = vd[k+1] - vd[k]
  let k = k + 1
end
let step_max = vecmax(abs(st))
let span = vd[31] - vd[0]
* ---- trip-point searches ----
* search i: code sc[i], CALEQ sce[i], previous-decision sign +1 for even i, -1 for odd i;
* results in res[i] (mV)
* order: 0+ 0- 31+ 31- 1+ 1- 15+ 15- 16+ 16- 30+ 30- s16+ s16-
compose sc values 0 0 31 31 1 1 15 15 16 16 30 30 16 16
compose sce values 0 0 0 0 0 0 0 0 0 0 0 0 1 1
compose kpos values 0 0 31 31 1 1 15 15 16 16 30 30 15.5 15.5
let res = vector(14)
let ok = 1
let i = 0
while i < 14
  if (i % 2) = 1
    let ctr = res[i-1]
    let half = 6
    let nh = 7
  else
    if i < 4
      let ctr = 0
      let half = 48
      let nh = 10
    else
      let v0m = (res[0] + res[1])/2
      let v31m = (res[2] + res[3])/2
      let ctr = v0m + (v31m - v0m)*kpos[i]/31
      let half = 4
      let nh = 7
    end
  end
  let code = sc[i]
  set cs = "$&code"
  alter vt0 dc = ($cs % 2)*$vh
  alter vt1 dc = (floor($cs/2) % 2)*$vh
  alter vt2 dc = (floor($cs/4) % 2)*$vh
  alter vt3 dc = (floor($cs/8) % 2)*$vh
  alter vt4 dc = (floor($cs/16) % 2)*$vh
  let tmp = sce[i]*$vh
  set ces = "$&tmp"
  alter vce dc = $ces
  let tmp = 1 - 2*(i % 2)
  set sgs = "$&tmp"
  alter vps dc = $sgs
  let lo0 = ctr - half
  let hi0 = ctr + half
  let lo = lo0
  let hi = hi0
  let n = 0
  while n < nh
    let mid = (lo + hi)/2*1e-3
    set vmid = "$&mid"
    alter vdv dc = $vmid
    tran 50p 10.9n
    let qv = -1
    let qp = -1
    meas tran qp find v(q) when v(clk)=$hv rise=2
    meas tran qv find v(q) when v(clk)=$hv rise=3
    let tmp = qv
    set qm = "$&tmp"
    let tmp = ((qp gt $hv) eq ($sgs gt 0)) & (qp gt -0.5)
    set qpok = "$&tmp"
    setplot const
    if $qm < -0.5
      echo "trim: search $&i: Q not read at the CLK rise after the decision"
      let ok = 0
    end
    if $qpok = 0
      echo "trim: search $&i: the previous decision did not take sign $sgs"
      let ok = 0
    end
    if $qm > $hv
      let hi = mid*1e3
    else
      let lo = mid*1e3
    end
    let n = n + 1
  end
  if (hi = hi0) | (lo = lo0)
    echo "trim: search $&i (code $cs, CALEQ $ces, sign $sgs): no trip point inside its bracket"
    let ok = 0
  end
  let res[i] = (lo + hi)/2
  let tmp = res[i]
  set tv = "$&tmp"
  echo "trim: search $&i: code $cs CALEQ $ces previous sign $sgs: trip point $tv mV"
  let i = i + 1
end
* the held codes' trip points must move one way with the code (0, 1, 15, 16, 30, 31); a transfer
* that folds back has no gain, step or range to report
if ok
  compose ordr values 0 4 6 8 10 2
  let mono = vector(5)
  let j = 0
  while j < 5
    let ia = ordr[j]
    let ib = ordr[j+1]
    let mono[j] = ((res[ib] + res[ib+1]) - (res[ia] + res[ia+1]))/2
    let j = j + 1
  end
  if (vecmax(mono) gt 0) & (vecmin(mono) lt 0)
    echo "trim: held trip points not monotonic in the code (0, 1, 15, 16, 30, 31): no figure printed"
    let ok = 0
  end
end
if ok
  let vos0_mv = (res[0] + res[1])/2
  let vos31_mv = (res[2] + res[3])/2
  let vos1_mv = (res[4] + res[5])/2
  let vos15_mv = (res[6] + res[7])/2
  let vos16_mv = (res[8] + res[9])/2
  let vos30_mv = (res[10] + res[11])/2
  let vos_s16_mv = (res[12] + res[13])/2
  let hy = vector(7)
  let j = 0
  while j < 7
    let hy[j] = abs(res[2*j] - res[2*j+1])
    let j = j + 1
  end
  let hyst_mv = vecmax(hy)
  let quant_mv = max(max(abs(vos1_mv - vos0_mv), abs(vos16_mv - vos15_mv)), abs(vos31_mv - vos30_mv))/2
  let step_max_mv = step_max
  let dac_span_mv = span
  let g = abs(vos31_mv - vos0_mv)/62
  let centre = (vos15_mv + vos16_mv)/2
  let cdac = (vd[15] + vd[16])/2
  let g_lo = abs(vos0_mv - centre)/abs(vd[0] - cdac)
  let g_hi = abs(vos31_mv - centre)/abs(vd[31] - cdac)
  let range_p_mv = abs(vos31_mv - centre)
  let range_n_mv = abs(vos0_mv - centre)
  let range_mv = min(range_p_mv, range_n_mv)
  let half_step_pos = (vos_s16_mv - vos16_mv)/(vos15_mv - vos16_mv)
  let g_ok = (g >= 0.92) & (g <= 1.0)
  print vos0_mv vos1_mv vos15_mv vos16_mv vos30_mv vos31_mv vos_s16_mv hyst_mv
  print quant_mv g g_lo g_hi range_p_mv range_n_mv range_mv half_step_pos
  print step_max_mv dac_span_mv g_ok
else
  echo "trim: a search failed; no figure printed"
end
.endc
.end
