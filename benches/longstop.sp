longstop: source drift in a long clock stop in precharge, the longest safe stop, and recovery
* The whole column (build/column.spice) at a fixed trim code 10000 (T pins through 1 kohm; no
* calibration, no FSM), CALEQ low, SEL = 0 (column A), WE = 0; A0 stores 1, A1 stores 0 (.ic).
* Beside it, two probes: each one sa_core with its own trimdac (same code and references), its
* inputs two sources at the supply through 1 kohm into 70 fF (one bitline's load), one of them
* 20 mV down while the probe's own PCHB is high (the column's read window): probe 1 reads
* INP - INN = +20 mV (Q = 1), probe 2 reads -20 mV (Q = 0). The probes measure how much source
* drift a 20 mV read tolerates; the column shows the drift and the recovery.
* Clock: T = 4 ns, CLK high 1.2 ns between half-supply points, 70 ps edges, through 200 ohm (one
* driver each for the column and the probes); cycle k rises at 0.5 ns + k*T, k = 0..3; after the
* last cycle CLK stays low (precharge: PCHB low, Di precharged, plates on their taps; each input
* device's source is frozen and floats on about 100 fF). Wordlines rise 150 ps after CLK rises,
* fall at CLK fall (50 ps edges, 200 ohm). Every run starts from an operating point with CLK low,
* i.e. in a stop; cells, SR latches and (where said) the sources are set by .ic.
* Gear integration (long quiet steps). The runs, one transient each (alterparam and reset):
*  1. drift: k = 0, 1 no wordline, k = 2 read A0, k = 3 read A1, then the clock stops low for
*     tstopd = 20 us. Times of the stop count from CLK falling in k = 3 (tf3); the stored values
*     are taken 10 ns later (ta = tf3 + 10 ns, storage long over at every corner). Also checks that
*     the column read k = 2 and 3 and the probes read +-20 mV in k = 3 (fresh storage).
*  2. tolerance: the probes start at the end of a stop with their sources set (.ic) to their own
*     stored values (run 1, at ta) plus the column's drift of the same side at stop time t (run 1),
*     and read +-20 mV in the next cycle (no discarded cycle). A bisection on the common drift
*     (9 steps over the drift reached at the end of the stop) finds where the first of the two
*     probe reads fails; t_stop_max_us is the stop time at which the column's common drift reaches
*     the last common drift that still passed. The differential drift travels with it (the probes
*     get each side's own drift). Not included: drift during the next CLK high (1.2 ns, under
*     0.3 mV at the fastest drift measured) and any offset beyond the nominal sample's.
*  3. recovery: the column starts at the end of a stop with both sources fully drifted, set by
*     .ic to ground and to the supply: every leakage path of a frozen source ends on VSS or VDD,
*     so these two levels bound the drift of a stop of any length at any corner, whichever way
*     the corner drifts (run 1 shows the direction). Q starts opposite to the first read. Then
*       with the discarded cycle: k = 0 every wordline low, k = 1 and k = 2 read A0 then A1
*       (1 then 0), and again with A1 then A0 (0 then 1);
*       without it: k = 0 and k = 1 read the same two orders.
*     2 levels x 2 orders = 4 runs of each kind, 8 reads of each kind.
* A read: Q 50 ps before the next CLK rise (tq = tper - tch - 50 ps after that cycle's CLK fall
* at 50 %, whatever the corner's own delay; the SR latch holds it to the next fall);
* wrong if on the wrong side of VDD/2, unread if not measured or between 0.2 and 0.8 VDD.
* Figures (this simulation; schematic netlists):
*   drift_p_mv_us, drift_n_mv_us   drift of each source (xcol.xsa.sp, xcol.xsa.sn) over the first
*                                  1 us of the stop (ta .. ta + 1 us), mV/us, signed (+ = up)
*   drift_diff_mv_us               the same for sp - sn, mV/us
*   drift_com_mv_us                the same for (sp + sn)/2, mV/us
*   drift_com_end_mv               common drift at the end of the 20 us stop, mV, signed
*   shift_tol_mv                   magnitude of the largest common drift at which both 20 mV
*                                  reads still passed (the drift the design tolerates), mV
*   t_stop_max_us                  stop time at which the common drift reaches shift_tol_mv, us;
*                                  if even the end of the stop passes, it prints 20 (the stop
*                                  simulated) and says so: then both figures are lower bounds
*   t_first_fail_us                stop time of the smallest drift that failed (when one did)
*   errors_after_dummy             wrong or unread reads among the 8 after the discarded cycle
*   errors_no_dummy                the same for the 8 reads with no discarded cycle (reported only:
*                                  it shows why the discarded cycle is needed)
*   unread                         reads among the 16 with no settled Q (counted in errors_*)
* The stated maximum stop with no discarded cycle (row long_stop_time, at ff_hot and sf_hot) is
* 1 us: after a longer stop, or after power-up, one cycle with every wordline low comes before the
* first read (row long_stop_recovery, every corner).
* A check that cannot run prints no figure: t_stop_max_us and shift_tol_mv need the column to read
* right before the stop and both probes to read right with fresh storage and at zero drift; a read
* of the recovery that is not measured counts as an error.
* Not shown here: mismatch (the rows run the nominal sample; the 20 mV reads leave that margin for
* offset), extracted netlists, a stop with CLK high (the specification allows stops in precharge
* only), and the calibration FSM (its first decision after reset is discarded anyway). The
* column's own reads (150 mV and more at the sense amplifier) tolerate more drift than the probes.
* Ideal elements are the bench's stimulus only (sources, and the probes' input steps tied to their
* PCHB); none is in the IP.
.include $ROOT/build/column.spice
.param tper=4n tch=1.2n tedge=70p t0=0.5n vrd=20m
* wordline of cycle k on (1) or off (0): a0kK for A0, a1kK for A1
.param a0k0=0 a0k1=0 a0k2=1 a0k3=0 a1k0=0 a1k1=0 a1k2=0 a1k3=1
* initial conditions: the column's sources, its Q (1 or 0), the probes' sources
.param vsp=1.0 vsn=1.0 qic=0 p1p=1.0 p1n=1.0 p2p=1.0 p2n=1.0
.func rk(k) {t0 + k*tper}
.func fk(k) {t0 + k*tper + tch}
.func wu(k) {t0 + k*tper + 125p}
.func wd(k) {t0 + k*tper + tch + 10p}
.options method=gear
Vdd vdd 0 {vdd}
Vss vss 0 0
* ---- clock: four cycles, then low ----
Vclk clks 0 pwl(0 0 {rk(0)} 0 {rk(0)+tedge} {vdd} {fk(0)} {vdd} {fk(0)+tedge} 0
+ {rk(1)} 0 {rk(1)+tedge} {vdd} {fk(1)} {vdd} {fk(1)+tedge} 0
+ {rk(2)} 0 {rk(2)+tedge} {vdd} {fk(2)} {vdd} {fk(2)+tedge} 0
+ {rk(3)} 0 {rk(3)+tedge} {vdd} {fk(3)} {vdd} {fk(3)+tedge} 0)
Rclk clks clk 200
Rclkp1 clks clkp1 200
Rclkp2 clks clkp2 200
* ---- trim string references: vbmid 0.09 V +- 16 mV (32 segments of 1 mV), 20 ohm to each DAC ----
Vrl rl 0 {0.09 - 16m}
Vrh rh 0 {0.09 + 16m}
Rrl rl vrefl 20
Rrh rh vrefh 20
Rrl1 rl vrefl1 20
Rrh1 rh vrefh1 20
Rrl2 rl vrefl2 20
Rrh2 rh vrefh2 20
* ---- trim code 10000 and the static controls, through 1 kohm ----
Rt4 vdd t4 1k
Rt3 vss t3 1k
Rt2 vss t2 1k
Rt1 vss t1 1k
Rt0 vss t0 1k
Rceq vss caleq 1k
Rsel vss sel 1k
Rwe vss we 1k
Rdin vss din 1k
* ---- wordlines: A0 and A1 in the cycles their parameters select; B held low ----
Vwl0a wl0as 0 pwl(0 0 {wu(0)} 0 {wu(0)+50p} {vdd*a0k0} {wd(0)} {vdd*a0k0} {wd(0)+50p} 0
+ {wu(1)} 0 {wu(1)+50p} {vdd*a0k1} {wd(1)} {vdd*a0k1} {wd(1)+50p} 0
+ {wu(2)} 0 {wu(2)+50p} {vdd*a0k2} {wd(2)} {vdd*a0k2} {wd(2)+50p} 0
+ {wu(3)} 0 {wu(3)+50p} {vdd*a0k3} {wd(3)} {vdd*a0k3} {wd(3)+50p} 0)
Rwl0a wl0as wl0a 200
Vwl1a wl1as 0 pwl(0 0 {wu(0)} 0 {wu(0)+50p} {vdd*a1k0} {wd(0)} {vdd*a1k0} {wd(0)+50p} 0
+ {wu(1)} 0 {wu(1)+50p} {vdd*a1k1} {wd(1)} {vdd*a1k1} {wd(1)+50p} 0
+ {wu(2)} 0 {wu(2)+50p} {vdd*a1k2} {wd(2)} {vdd*a1k2} {wd(2)+50p} 0
+ {wu(3)} 0 {wu(3)+50p} {vdd*a1k3} {wd(3)} {vdd*a1k3} {wd(3)+50p} 0)
Rwl1a wl1as wl1a 200
Rwl0b vss wl0b 200
Rwl1b vss wl1b 200
Xcol wl0a wl1a wl0b wl1b sel we din clk t4 t3 t2 t1 t0 vrefl vrefh caleq q qb vdd vss column
* Q and QB: the calibration logic's input and a few fF of wire
Cq q 0 5f
Cqb qb 0 5f
* ---- probes: one input of each falls vrd while that probe's PCHB is high (the bitlines of the
* column are released when PCHB rises and precharged again when it falls; a window fixed to CLK
* ended before the transfer at ss_cold and inverted the read). Smooth step, 50 mV wide ----
Blow1 lows1 0 V = {vdd} - {vrd}*0.5*(1 + tanh((v(pchb1) - {vdd/2})/0.05))
Blow2 lows2 0 V = {vdd} - {vrd}*0.5*(1 + tanh((v(pchb2) - {vdd/2})/0.05))
* probe 1: INN falls (Q = 1); probe 2: INP falls (Q = 0)
Rp1p vdd inp1 1k
Rp1n lows1 inn1 1k
Rp2p lows2 inp2 1k
Rp2n vdd inn2 1k
Cp1p inp1 0 70f
Cp1n inn1 0 70f
Cp2p inp2 0 70f
Cp2n inn2 0 70f
Xp1 inp1 inn1 vbp1 vbn1 clkp1 pchb1 q1 qb1 vdd vss sa_core
Xd1 vrefl1 vrefh1 t4 t3 t2 t1 t0 0 vbp1 vbn1 vdd vss trimdac
Xp2 inp2 inn2 vbp2 vbn2 clkp2 pchb2 q2 qb2 vdd vss sa_core
Xd2 vrefl2 vrefh2 t4 t3 t2 t1 t0 0 vbp2 vbn2 vdd vss trimdac
* PCHB's load in the column (pch x2 and wdrv gates, about 15 fF); Q, QB as the column's
Cpb1 pchb1 0 15f
Cpb2 pchb2 0 15f
Cq1 q1 0 5f
Cqb1 qb1 0 5f
Cq2 q2 0 5f
Cqb2 qb2 0 5f
* ---- initial conditions ----
.ic v(xcol.xbca.xc0.q)={vdd} v(xcol.xbca.xc0.q_bar)=0 v(xcol.xbca.xc1.q)=0 v(xcol.xbca.xc1.q_bar)={vdd}
.ic v(xcol.xbcb.xc0.q)=0 v(xcol.xbcb.xc0.q_bar)={vdd} v(xcol.xbcb.xc1.q)=0 v(xcol.xbcb.xc1.q_bar)={vdd}
.ic v(xcol.xsa.sp)={vsp} v(xcol.xsa.sn)={vsn} v(q)={vdd*qic} v(qb)={vdd*(1-qic)}
.ic v(xp1.sp)={p1p} v(xp1.sn)={p1n} v(q1)=0 v(qb1)={vdd}
.ic v(xp2.sp)={p2p} v(xp2.sn)={p2n} v(q2)={vdd} v(qb2)=0
.save v(vdd) v(clk) v(q) v(q1) v(q2) v(wl0a) v(wl1a) v(xcol.xsa.sp) v(xcol.xsa.sn)
+ v(xp1.sp) v(xp1.sn) v(xp2.sp) v(xp2.sn)
.control
* Q is read 50 ps before the next CLK rise: the clock's low time less 50 ps after each fall
let tq = 4e-9 - 1.2e-9 - 50e-12
set num_threads=1
* Vectors made before the first transient live in the constant plot and are seen (and updated
* by let) from every later plot; a measure writes into the current plot, so each measure goes to
* a local name (m_...) preset in that plot and is copied over.
let nan = -9
let vsup = 0
let hv = 0
let tf2 = nan
let tf3 = nan
let ta = nan
let t1 = nan
let te = nan
let ok1 = 0
let okd = 0
let okp = 0
let okpr = 0
let okt = 0
let spa = nan
let sna = nan
let sp1 = nan
let sn1 = nan
let spe = nan
let sne = nan
let p1pa = nan
let p1na = nan
let p2pa = nan
let p2na = nan
let qr2 = nan
let qr3 = nan
let q1r3 = nan
let q2r3 = nan
let drift_p_mv_us = nan
let drift_n_mv_us = nan
let drift_diff_mv_us = nan
let drift_com_mv_us = nan
let drift_com_end_mv = nan
let sgn = 1
let dend = nan
let lo = 0
let hi = 0
let j = 0
let dl = 0
let tt = nan
let okm = 0
let pass = 0
let tpass = -1
let dpass = -1
let tfail = -1
let t_stop_max_us = nan
let shift_tol_mv = nan
let t_first_fail_us = nan
let vp1p = 0
let vp1n = 0
let vp2p = 0
let vp2n = 0
let errors_after_dummy = 0
let errors_no_dummy = 0
let unread = 0
let r = 0
let lev = 0
let ord = 0
let dum = 0
let b1 = 0
let b2 = 0
let k1 = 0
let k2 = 0
let ea = 0
let eb = 0
let qa = nan
let qb = nan
let tend = 0
compose rlev values 0 1 0 1 0 1 0 1
compose rord values 0 0 1 1 0 0 1 1
compose rdum values 1 1 1 1 0 0 0 0
* ============ run 1: drift over a 20 us stop ============
tran 20p 20.0225u 0 50n
set dplot = $curplot
let vsup = v(vdd)[0]
let hv = vsup/2
let m_tf2 = nan
let m_tf3 = nan
meas tran m_tf2 when v(clk)=$&hv fall=3
meas tran m_tf3 when v(clk)=$&hv fall=4
let tf2 = m_tf2
let tf3 = m_tf3
let ok1 = (tf3 gt 0) and (tf2 gt 0)
let ta = tf3 + 10e-9
let t1 = ta + 1e-6
let te = tf3 + 20e-6
let m_qr2 = nan
let m_qr3 = nan
let m_q1r3 = nan
let m_q2r3 = nan
let m_spa = nan
let m_sna = nan
let m_sp1 = nan
let m_sn1 = nan
let m_spe = nan
let m_sne = nan
let m_p1pa = nan
let m_p1na = nan
let m_p2pa = nan
let m_p2na = nan
if ok1
  let ts2 = tf2 + tq
  let ts3 = tf3 + tq
  meas tran m_qr2 find v(q) at=$&ts2
  meas tran m_qr3 find v(q) at=$&ts3
  meas tran m_q1r3 find v(q1) at=$&ts3
  meas tran m_q2r3 find v(q2) at=$&ts3
  meas tran m_spa find v(xcol.xsa.sp) at=$&ta
  meas tran m_sna find v(xcol.xsa.sn) at=$&ta
  meas tran m_sp1 find v(xcol.xsa.sp) at=$&t1
  meas tran m_sn1 find v(xcol.xsa.sn) at=$&t1
  meas tran m_spe find v(xcol.xsa.sp) at=$&te
  meas tran m_sne find v(xcol.xsa.sn) at=$&te
  meas tran m_p1pa find v(xp1.sp) at=$&ta
  meas tran m_p1na find v(xp1.sn) at=$&ta
  meas tran m_p2pa find v(xp2.sp) at=$&ta
  meas tran m_p2na find v(xp2.sn) at=$&ta
end
let qr2 = m_qr2
let qr3 = m_qr3
let q1r3 = m_q1r3
let q2r3 = m_q2r3
let spa = m_spa
let sna = m_sna
let sp1 = m_sp1
let sn1 = m_sn1
let spe = m_spe
let sne = m_sne
let p1pa = m_p1pa
let p1na = m_p1na
let p2pa = m_p2pa
let p2na = m_p2na
* the column read A0 (1) in k = 2 and A1 (0) in k = 3; the probes read +-20 mV in k = 3
let okr = (qr2 gt 0.8*vsup) and (qr3 gt -5) and (qr3 lt 0.2*vsup)
let okp = (q1r3 gt 0.8*vsup) and (q2r3 gt -5) and (q2r3 lt 0.2*vsup)
let okd = ok1 and okr and (spa gt -5) and (sna gt -5) and (sp1 gt -5) and (sn1 gt -5) and (spe gt -5) and (sne gt -5) and (p1pa gt -5) and (p1na gt -5) and (p2pa gt -5) and (p2na gt -5)
let okpr = okd and okp
echo "longstop: drift run: tf3 $&tf3 s, column reads $&qr2 $&qr3 V, probe reads $&q1r3 $&q2r3 V"
echo "longstop: column sources at ta $&spa $&sna V, ta + 1 us $&sp1 $&sn1 V, end of stop $&spe $&sne V"
echo "longstop: probe sources at ta $&p1pa $&p1na / $&p2pa $&p2na V"
if okd
  let drift_p_mv_us = (sp1 - spa)*1e3
  let drift_n_mv_us = (sn1 - sna)*1e3
  let drift_diff_mv_us = drift_p_mv_us - drift_n_mv_us
  let drift_com_mv_us = (drift_p_mv_us + drift_n_mv_us)/2
  let drift_com_end_mv = ((spe - spa) + (sne - sna))/2*1e3
  print drift_p_mv_us drift_n_mv_us drift_diff_mv_us drift_com_mv_us drift_com_end_mv
  if drift_com_end_mv lt 0
    let sgn = -1
  end
  let dend = sgn*drift_com_end_mv*1e-3
else
  echo "longstop: the drift run did not read right before the stop or was not measured: no drift figures"
end
* common drift from ta on, along the drift's own direction (sgn = +1 up, -1 down)
let dcom = sgn*((v(xcol.xsa.sp) - spa) + (v(xcol.xsa.sn) - sna))/2
* ============ run 2: tolerance of a 20 mV read to the drift (bisection) ============
* step j = 0: no drift (must pass); j = 1: the end of the stop; j = 2..10: bisection on the
* common drift dl between the last level that passed (lo) and the first that failed (hi)
if okpr eq 0
  echo "longstop: a probe misread 20 mV in the drift run (fresh storage): no tolerance search"
end
if okpr
  alterparam a0k2 = 0
  alterparam a1k3 = 0
  let lo = 0
  let hi = dend
  let j = 0
  let okt = 1
  while j lt 11
    setplot $dplot
    let dl = lo
    let tt = ta
    if j eq 1
      let dl = hi
      let tt = te
    end
    if j gt 1
      let dl = (lo + hi)/2
      let m_tq = nan
      meas tran m_tq when dcom=$&dl td=$&ta cross=1
      let tt = m_tq
    end
    let m_sps = nan
    let m_sns = nan
    if tt gt 0
      meas tran m_sps find v(xcol.xsa.sp) at=$&tt
      meas tran m_sns find v(xcol.xsa.sn) at=$&tt
    end
    let okm = (tt gt 0) and (m_sps gt -5) and (m_sns gt -5)
    let vp1p = p1pa + (m_sps - spa)
    let vp1n = p1na + (m_sns - sna)
    let vp2p = p2pa + (m_sps - spa)
    let vp2n = p2na + (m_sns - sna)
    alterparam p1p = $&vp1p
    alterparam p1n = $&vp1n
    alterparam p2p = $&vp2p
    alterparam p2n = $&vp2n
    reset
    tran 10p 4.6n 0 0.2n
    let m_tfp = nan
    let m_qp1 = nan
    let m_qp2 = nan
    meas tran m_tfp when v(clk)=$&hv fall=1
    if m_tfp gt 0
      let tsp = m_tfp + tq
      meas tran m_qp1 find v(q1) at=$&tsp
      meas tran m_qp2 find v(q2) at=$&tsp
    end
    let pass = okm and (m_qp1 gt 0.8*vsup) and (m_qp2 gt -5) and (m_qp2 lt 0.2*vsup)
    echo "longstop: tolerance step $&j: common drift $&dl V at stop time $&tt s: probe Q $&m_qp1 $&m_qp2 V, pass $&pass"
    if j eq 0
      if pass eq 0
        let okt = 0
        echo "longstop: a probe misreads 20 mV with no drift: no tolerance figure"
        break
      end
      let tpass = ta
      let dpass = 0
    end
    if j eq 1
      if pass
        let tpass = tt
        let dpass = dl
        echo "longstop: the 20 mV reads still pass at the end of the 20 us stop"
        break
      end
      let tfail = tt
    end
    if j gt 1
      if pass
        let lo = dl
        let tpass = tt
        let dpass = dl
      else
        let hi = dl
        let tfail = tt
      end
    end
    let j = j + 1
  end
end
if okt
  let t_stop_max_us = (tpass - tf3)*1e6
  let shift_tol_mv = dpass*1e3
  let t_first_fail_us = (tfail - tf3)*1e6
  print t_stop_max_us
  print shift_tol_mv
  if tfail gt 0
    print t_first_fail_us
  else
    echo "longstop: t_stop_max_us is a lower bound (no 20 mV read failed within the stop simulated)"
  end
else
  echo "longstop: the tolerance search could not run: no t_stop_max_us"
end
* ============ run 3: recovery from fully drifted sources ============
* run r: source level rlev (0: ground, 1: supply), order rord (0: read 1 then 0, 1: 0 then 1),
* rdum (1: the discarded cycle first)
let r = 0
while r lt 8
  let lev = rlev[r]*vsup
  let ord = rord[r]
  let dum = rdum[r]
  let b1 = 1 - ord
  let b2 = ord
  let k1 = dum
  let k2 = dum + 1
  let qi = 1 - b1
  alterparam vsp = $&lev
  alterparam vsn = $&lev
  alterparam qic = $&qi
  alterparam a0k0 = 0
  alterparam a0k1 = 0
  alterparam a0k2 = 0
  alterparam a0k3 = 0
  alterparam a1k0 = 0
  alterparam a1k1 = 0
  alterparam a1k2 = 0
  alterparam a1k3 = 0
  if dum
    if b1
      alterparam a0k1 = 1
      alterparam a1k2 = 1
    else
      alterparam a1k1 = 1
      alterparam a0k2 = 1
    end
  else
    if b1
      alterparam a0k0 = 1
      alterparam a1k1 = 1
    else
      alterparam a1k0 = 1
      alterparam a0k1 = 1
    end
  end
  reset
  let tend = 0.5e-9 + (k2 + 1)*4e-9
  tran 10p $&tend 0 0.2n
  let ka = k1 + 1
  let kb = k2 + 1
  let m_tfa = nan
  let m_tfb = nan
  meas tran m_tfa when v(clk)=$&hv fall=$&ka
  meas tran m_tfb when v(clk)=$&hv fall=$&kb
  let m_qa = nan
  let m_qb = nan
  if m_tfa gt 0
    let tsa = m_tfa + tq
    meas tran m_qa find v(q) at=$&tsa
  end
  if m_tfb gt 0
    let tsb = m_tfb + tq
    meas tran m_qb find v(q) at=$&tsb
  end
  let qa = m_qa
  let qb = m_qb
  let ua = (qa lt -5) or ((qa gt 0.2*vsup) and (qa lt 0.8*vsup))
  let ub = (qb lt -5) or ((qb gt 0.2*vsup) and (qb lt 0.8*vsup))
  let ea = ua or ((qa gt hv) ne b1)
  let eb = ub or ((qb gt hv) ne b2)
  let unread = unread + ua + ub
  if dum
    let errors_after_dummy = errors_after_dummy + ea + eb
  else
    let errors_no_dummy = errors_no_dummy + ea + eb
  end
  echo "longstop: recovery: sources from $&lev V, discarded cycle $&dum, reads $&b1 then $&b2: Q $&qa $&qb V, errors $&ea $&eb"
  let r = r + 1
end
print errors_after_dummy
print errors_no_dummy
print unread
.endc
.end
