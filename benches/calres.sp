calres: residual offset after start-up calibration, in reads as the column presents them
* The whole column (build/column.spice: bitcol A and B, pch, cmux, wdrv, sa_core, trimdac) with
* the calibration FSM (rtl/calfsm.sv in ngspice through d_cosim and Icarus,
* benches/calfsm_cosim.inc) on its trim pins, in one transient; CALEQ = NOT CAL_DONE through a kit
* inverter. Run `make build/column.spice build/calfsm.vvp` first.
* Data: A0 holds 1 and A1 holds 0 (.ic below), the held rows hold 1 (bitcol's own .ic), so they
* leak onto BLBA as they would oppose a read of 0. SEL = 0 (column A), WE = DIN = 0.
* Clock: T = 4 ns, CLK high 1.2 ns between half-supply points, 70 ps edges, through 200 ohm;
* cycle k rises at k*T and falls at k*T + 1.235 ns (half supply).
*   k = 0..23  start-up calibration: RST_N released in CLK low of k = 1, CAL high; calfsm decides
*              at the falls of k = 2..23 and raises CAL_DONE after the fall of k = 23; every
*              wordline low.
*   k >= 24    the code holds; groups of four cycles j = 0..6 from k = 24 + 4j:
*                k = 24 + 4j  a real read of A0 (a 1): WL0A up from 125 ps after CLK rises to
*                             10 ps after it falls (50 ps edges, 200 ohm)
*                k = 25 + 4j  test read of search A ("after a 1")
*                k = 26 + 4j  a real read of A1 (a 0), WL1A likewise
*                k = 27 + 4j  test read of search B ("after a 0")
*              A test read has every wordline low; the bench draws a read-like current 70 uS * |vx|
*              out of BLBA (vx > 0: INN falls) or BLA (vx < 0) in the window a wordline would be up
*              and only while PCHB is high. So every line is released by the column's own
*              precharge and equalizer at CLK rise and restored by them in CLK low, exactly as in a
*              read, and each test read follows a real read of its datum.
* Searches (bench integrators, 1 pF): the test read of group j moves its search's vx against Q by
* 8 mV / 2^j (Q = 1: the trip point lies lower), in a window 0.25..0.08 ns before the CLK rise
* after it (its decision has settled there: the bench checks Q there equals Q at that rise);
* seven decisions each, range about +-16 mV (bench units; about 10 mV at the inputs at tt), last
* step 0.125 mV.
* The input of a test read is v(BLM) - v(BLMB) at sa_core's own pins as sa_core's first phase
* starts: phib leaving the supply (falling through 0.9 VDD) after the CLK fall, before any of
* sa_core's switches moves and after the bench's current has ended (its window closes 25 ps after
* the CLK fall; the bench checks that it has closed). It is the split that a cell leaves for
* the amplifier: the bench's current, the held rows' leakage and whatever the release left between
* the lines, and none of sa_core's own kick on the floating lines (its plates leaving their taps,
* the source switches closing, the plates stepping to ground), which every read carries with no
* regard to its data and which the calibration must therefore cancel as offset.
* Each read goes as one line into trips.txt, which benches/tripfind.py judges (post):
*   vdd V / caldone yes|no / real BIT QV / test A|B DIFF_V QWIN_V QRISE_V  ("nan": not measured)
* Figures (all from this simulation):
*   from tripfind.py: tripa_mv, tripb_mv (the trip points after a 1 and after a 0, mV, INP - INN:
*     the mean of the lowest input that decided 1 and the highest that decided 0 in each search),
*     vres_mv = |(tripa_mv + tripb_mv)/2| (the residual_offset row's figure), vres_signed_mv,
*     hyst_mv = |tripa_mv - tripb_mv| (calres_hysteresis), n_real_wrong, and the searches' brackets
*   from the deck:
*     cal_code, vbpn_mv  the held code 0..31 at trimdac's pins and VBP - VBN at the end
*     t_cal_done_ns      RST_N rising to CAL_DONE rising (half supply)
*     cm_cal_mv          the inputs' common mode against VDD over the transfer (ds high) of the last
*                        calibration evaluation whose decision calfsm reads (the fall of k = 22;
*                        CALEQ falls inside the next one), mV (shown)
*     cm_read_mv         the same over the transfer of the last test read (the fall of k = 51)
*     cm_step_mv         cm_read_mv - cm_cal_mv: what the reads' inputs carry that the calibration
*                        never saw (shown); the three are good to about 1 mV (runs at finer steps
*                        that agree on every trip point spread that much)
*     t_code_ns, t_phib_ns, code_before_phib  CLK falling at f6 (the fall of k = 7, the first at
*                        which T[4:0] must change: bit 3 set) to the first T bit crossing half
*                        supply, and to sa_core's phib rising; 1 if the code lands first (DR4)
* tripfind.py prints no trip, residual or hysteresis figure if CAL_DONE never rose, a real read
* decided against its datum or was not read, a test read was not measured or its Q changed
* between the window and the CLK rise, a search has no input that decided 1 or none that decided 0
* (it ended at its range), or a search's decisions are not ordered by their inputs.
* Ideal elements are the bench's stimulus only (sources, integrators, windows); none is in the IP.
.include $ROOT/build/column.spice
.include $ROOT/benches/calfsm_cosim.inc
.param tper=4n tch=1.2n tedge=70p
* trapezoidal integration at reltol 5e-4: against a run at 5 ps steps, 0.1 ns cap, gear and reltol
* 1e-4 (tt, nominal and two samples) every test read's input within 0.025 mV and the trip points
* within 0.023 mV, where gear at the default reltol 1e-3 was 0.2 mV off and moved decisions; the
* step itself is set by the error control (TSTEP and TMAX from 20p / 0.5n to 100p / 2n gave the same
* points). KLU, which this deck does not get by default, solves the matrix in about 0.4 of the time
.options method=trap
.options reltol=5e-4 klu
Vdd vdd 0 {vdd}
Vss vss 0 0
* ---- clock: 250 MHz, 70 ps edges, through 200 ohm ----
Vclk clks 0 pulse(0 {vdd} 0 {tedge} {tedge} {tch-tedge} {tper})
Rclk clks clk 200
* ---- calibration request: RST_N released in CLK low of cycle 1 (5.7 ns), CAL high ----
Vrst rsts 0 pwl(0 0 5.7n 0 5.77n {vdd})
Rrst rsts rst_n 1k
Vcal cals 0 {vdd}
Rcal cals cal 1k
* ---- trim string references: vbmid 0.09 V +- 16 mV (32 segments of 1 mV) through 20 ohm ----
Vrl rl 0 {0.09 - 16m}
Rrl rl vrefl 20
Vrh rh 0 {0.09 + 16m}
Rrh rh vrefh 20
* ---- SEL = 0 (column A), no write, column B's wordlines low ----
Rsel vss sel 1k
Rwe vss we 1k
Rdin vss din 1k
Rwl0b vss wl0b 200
Rwl1b vss wl1b 200
* ---- real reads: WL0A in k = 24 + 4j (A0, a 1), WL1A in k = 26 + 4j (A1, a 0) ----
Vwl0a wl0as 0 pulse(0 {vdd} 96.125n 50p 50p 1.035n 16n)
Rwl0a wl0as wl0a 200
Vwl1a wl1as 0 pulse(0 {vdd} 104.125n 50p 50p 1.035n 16n)
Rwl1a wl1as wl1a 200
* ---- the column, the FSM on its trim pins, CALEQ from CAL_DONE ----
Xcol wl0a wl1a wl0b wl1b sel we din clk t4 t3 t2 t1 t0 vrefl vrefh caleq q qb vdd vss column
Xfsm clk rst_n cal q t4 t3 t2 t1 t0 done vdd vss calfsm_x
* CALEQ inverter: drives the column's CALEQ gates and a few fF of wire; 2:1, w=1
XMQP caleq done vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQN caleq done vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Q and QB: the FSM's input bridge and a few fF of wire
Cq q 0 5f
Cqb qb 0 5f
* ---- test reads: input windows of search A (k = 25 + 4j) and B (k = 27 + 4j), where a wordline
* would be up, gated by PCHB high and by CAL_DONE ----
Vma ma 0 pulse(0 1 100.125n 50p 50p 1.035n 16n)
Vmb mb 0 pulse(0 1 108.125n 50p 50p 1.035n 16n)
Bmw mw 0 V = v(ma) + v(mb)
Bgate gate 0 V = min(max(v(xcol.pchb)/{vdd}, 0), 1) * (v(done) > {vdd/2} ? 1 : 0)
Bibl xcol.bla 0 I = 70e-6 * (max(-v(vxa), 0)*v(ma) + max(-v(vxb), 0)*v(mb)) * v(gate)
Biblb xcol.blba 0 I = 70e-6 * (max(v(vxa), 0)*v(ma) + max(v(vxb), 0)*v(mb)) * v(gate)
* ---- searches: windows 0.25..0.08 ns before the CLK rise after each test read; the j-th decision
* of a search moves it by 8 mV / 2^j against Q ----
Vwa wa 0 pulse(0 1 103.74n 10p 10p 0.17n 16n)
Vwb wb 0 pulse(0 1 111.74n 10p 10p 0.17n 16n)
Bsa sa 0 V = 0.008 * pow(0.5, max(0, floor((time - 103.74e-9) / 16e-9)))
Bsb sb 0 V = 0.008 * pow(0.5, max(0, floor((time - 111.74e-9) / 16e-9)))
Bia 0 vxa I = 1e-12 * v(wa) * (v(q) > {vdd/2} ? -1 : 1) * v(sa) / 0.18e-9
Cia vxa 0 1p
Ria vxa 0 1e15
Bib 0 vxb I = 1e-12 * v(wb) * (v(q) > {vdd/2} ? -1 : 1) * v(sb) / 0.18e-9
Cib vxb 0 1p
Rib vxb 0 1e15
* ---- A0 holds 1, A1 holds 0; column B alike ----
.ic v(xcol.xbca.xc0.q)={vdd} v(xcol.xbca.xc0.q_bar)=0 v(xcol.xbca.xc1.q)=0 v(xcol.xbca.xc1.q_bar)={vdd}
.ic v(xcol.xbcb.xc0.q)={vdd} v(xcol.xbcb.xc0.q_bar)=0 v(xcol.xbcb.xc1.q)=0 v(xcol.xbcb.xc1.q_bar)={vdd}
.save v(vdd) v(clk) v(q) v(done) v(rst_n) v(t4) v(t3) v(t2) v(t1) v(t0) v(xcol.vbp) v(xcol.vbn) v(vxa) v(vxb)
+ v(xcol.blm) v(xcol.blmb) v(xcol.xsa.ds) v(xcol.xsa.phib) v(mw)
.control
set num_threads=1
* 52 cycles: the last test read (k = 51) and the CLK rise after it, where its Q is read
tran 20p 208.1n 0 0.5n
let vsup = v(vdd)[0]
let hv = vsup/2
let v09 = 0.9*vsup
let nend = length(v(vxa)) - 1
let dvd = v(xcol.blm) - v(xcol.blmb)
let cmd = (v(xcol.blm) + v(xcol.blmb))/2 - v(vdd)
echo "vdd $&vsup" > trips.txt
* ---- calibration ----
let t_rel = -1
let t_done = -1
meas tran t_rel when v(rst_n)=$&hv rise=1
meas tran t_done when v(done)=$&hv rise=1
if (t_rel gt 0) and (t_done gt t_rel)
  let t_cal_done_ns = (t_done - t_rel)*1e9
  print t_cal_done_ns
  echo "caldone yes" >> trips.txt
else
  echo "calres: CAL_DONE never rose"
  echo "caldone no" >> trips.txt
end
let cal_code = 16*(v(t4)[nend] gt hv) + 8*(v(t3)[nend] gt hv) + 4*(v(t2)[nend] gt hv) + 2*(v(t1)[nend] gt hv) + (v(t0)[nend] gt hv)
let vbpn_mv = (v(xcol.vbp)[nend] - v(xcol.vbn)[nend])*1e3
print cal_code vbpn_mv
* ---- reads k = 24..51: the fall of cycle k is CLK fall k + 1; its decision is read at CLK rise
* k + 2 (the rise of cycle k + 1) and in the window 0.25 ns before it ----
let k = 24
while k le 51
  let nf = k + 1
  let nr = k + 2
  let tf = -1
  let tr = -1
  meas tran tf when v(clk)=$&hv fall=$&nf
  meas tran tr when v(clk)=$&hv rise=$&nr
  let qr = -9
  let qw = -9
  if (tf gt 0) and (tr gt tf)
    let tw = tr - 0.2e-9
    meas tran qr find v(q) at=$&tr
    meas tran qw find v(q) at=$&tw
  end
  let g = (k - 24) % 4
  if (g eq 0) or (g eq 2)
    let bit = (g eq 0)
    if qr lt -5
      echo "real $&bit nan" >> trips.txt
    else
      echo "real $&bit $&qr" >> trips.txt
    end
  else
    * the input where phib starts to fall, if the bench's current window has closed by then
    let tin = -1
    let twe = -1
    let din = -9
    if tf gt 0
      let tw0 = tf - 0.3e-9
      meas tran tin when v(xcol.xsa.phib)=$&v09 fall=1 td=$&tf
      meas tran twe when v(mw)=0.001 fall=1 td=$&tw0
    end
    if (tin gt tf) and (twe gt 0) and (tin gt twe) and (tr gt tin)
      meas tran din find dvd at=$&tin
    else
      echo "calres: test read k = $&k: no input (phib's start or the window's end not found, or the window still open at phib's start)"
    end
    if g eq 1
      set sname = A
    else
      set sname = B
    end
    if (din lt -5) or (qr lt -5)
      echo "test $sname nan nan nan" >> trips.txt
    else
      echo "test $sname $&din $&qw $&qr" >> trips.txt
    end
  end
  let k = k + 1
end
* ---- the inputs' common mode over sa_core's transfer (ds high, ending before the next CLK rise):
* the last calibration evaluation that calfsm reads (CLK fall 23, k = 22) and the last test read
* (CLK fall 52, k = 51) ----
let cm_cal = -9
let cm_read = -9
let j = 0
while j lt 2
  let nfc = 23 + 29*j
  let nrc = nfc + 1
  let tfc = -1
  let trc = -1
  let tds1 = -1
  let tds2 = -1
  let cav = -9
  meas tran tfc when v(clk)=$&hv fall=$&nfc
  meas tran trc when v(clk)=$&hv rise=$&nrc
  if tfc gt 0
    meas tran tds1 when v(xcol.xsa.ds)=$&hv rise=1 td=$&tfc
  end
  if tds1 gt tfc
    meas tran tds2 when v(xcol.xsa.ds)=$&hv fall=1 td=$&tds1
  end
  if (tds2 gt tds1) and (tds1 gt tfc) and (trc gt tds2)
    meas tran cav avg cmd from=$&tds1 to=$&tds2
  end
  if j eq 0
    let cm_cal = cav
  else
    let cm_read = cav
  end
  let j = j + 1
end
if (cm_cal gt -5) and (cm_read gt -5)
  let cm_cal_mv = cm_cal*1e3
  let cm_read_mv = cm_read*1e3
  let cm_step_mv = cm_read_mv - cm_cal_mv
  print cm_cal_mv cm_read_mv cm_step_mv
end
* ---- DR4: at f6 (CLK fall 8, k = 7) T3 must rise; the code lands before phib ----
let tf6 = -1
meas tran tf6 when v(clk)=$&hv fall=8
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
  meas tran tphib when v(xcol.xsa.phib)=$&hv rise=1 td=$&tf6
  if (tcode gt tf6) and (tphib gt tf6)
    let t_code_ns = (tcode - tf6)*1e9
    let t_phib_ns = (tphib - tf6)*1e9
    let code_before_phib = t_code_ns lt t_phib_ns
    print t_code_ns t_phib_ns code_before_phib
  end
end
.endc
.end
