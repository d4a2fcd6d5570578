calcol: residual offset after start-up calibration, inside the column, every cell holding 1
* The whole column (build/column.spice: bitcol A and B, pch, cmux, wdrv, sa_core, trimdac) with
* the calibration FSM (rtl/calfsm.sv in ngspice through d_cosim, benches/calfsm_cosim.inc) on its
* trim pins, in one transient. Run `make build/column.spice build/calfsm.vvp` first.
* Data: every cell of both columns holds Q = 1 (the 62 held rows by bitcol's own .ic lines, the
* four accessed rows by the .ic lines below), so all 64 rows of a column leak onto its BLB, the
* same way. Every wordline stays low throughout; SEL = 0 (column A on BLM/BLMB), WE = DIN = 0.
* Clock: T = 4 ns, CLK high 1.2 ns between half-supply points, 70 ps edges, through 200 ohm;
* cycle k rises at k*T, its fall (CLK fall number k + 1) is at k*T + 1.235 ns.
*   k = 0..23  calibration, as in benches/rw250.sp: RST_N released in CLK low of k = 1, CAL high;
*              calfsm decides at the falls of k = 2..23 and raises CAL_DONE after the fall of
*              k = 23; CALEQ = NOT CAL_DONE through a kit inverter turns each pch's calibration
*              equalizer on while CLK is high in the calibration; the precharge and switched
*              equalizer release the lines at every CLK rise as in a read, and from CLK fall the
*              lines float through sa_core's evaluation as in a read.
*   from k = 24, CAL_DONE high, CALEQ low: reads with every wordline low; the bitlines float from
*              PCHB rising to PCHB falling, as in a read. The bench's input is a current out of
*              one of column A's own bitlines (bitlines only fall): 70 uS * vx out of BLBA for
*              vx > 0, 70 uS * |vx| out of BLA for vx < 0, on only while CLK is high (the window
*              a wordline would be up: 125 ps after CLK rises to 10 ps after CLK falls, 50 ps
*              edges) and PCHB is high, so no storage and no calibration evaluation sees any.
*              vx in bench units maps to about 0.65 mV a mV at the inputs (prevdata's k_in).
*   k = 24     the first read, vx = 0: the held rows' leakage alone.
*   k = 25..42 search "after a 0": each decision read (k = 26, 28 .. 40) follows a preset read
*              (k odd) at vx = -8 mV, which must decide Q = 0; the decision read takes vx = vd0,
*              a bench integrator (1 pF) moved in a window 0.62..0.44 ns before the next CLK
*              rise (Q has settled there), against Q by 8 mV / 2^(n-1) at the n-th decision
*              (Q = 1: the trip point
*              lies below). Eight decisions leave vd0 within 0.0625 mV of the trip point; range
*              about +-16 mV. k = 41 presets once more and k = 42 reads at the final vd0.
*   k = 43..60 search "after a 1": the same with presets at vx = +8 mV (must decide Q = 1), vd1,
*              decisions k = 44 .. 58, the final read at k = 60.
* Two searches because sa_core's decision depends on its previous one (calres's n_alt_wrong
* judges that memory on sa_core alone): a single search meets the trip point from whichever side
* its path comes and can end pinned at its first decision.
* The input of a read: v(BLM) - v(BLMB) at sa_core's own input pins (INP, INN) as sa_core's first
* phase starts (phib falling through 0.9 VDD after the CLK fall), before any of sa_core's switches
* moves and after the bench's window has closed (it closes 25 ps after the CLK fall; the bench
* checks it): the bench's input and whatever the held rows (and any other leak on the floating
* lines) added until then, without sa_core's own kick on the lines, which every read carries and
* the calibration cancels as offset; in these terms the trip point does not depend on the
* bitline's capacitance.
* Figures (all from this simulation; schematic netlists, transistors; --samples 0 shows no
* mismatch, so they mostly show the leakage's share):
*   vres_mv          the larger |trip point| of the two searches: the input of the final read of
*                    each (k = 42, k = 60), mV; the column_residual row's figure. Not printed if a
*                    measure fails, CAL_DONE never rises or any preset read decides the wrong way
*                    (the history would not be the one claimed).
*   vres_signed_mv   that trip point with its sign (INP - INN), mV
*   vtrip_after0_mv, vtrip_after1_mv  the two trip points with their signs, mV (shown)
*   hyst_mv          vtrip_after0_mv - vtrip_after1_mv: the decision's memory, mV (shown)
*   n_preset_wrong   preset reads that decided against their input (0 expected; shown)
*   cal_code         trim code 0..31 from T4..T0 at trimdac's pins at the end (held since CAL_DONE)
*   dv_cal_max_mv    the largest |v(BLM) - v(BLMB)| at phib's start over the calibration's
*                    evaluations whose decisions calfsm reads (CLK falls of k = 2..22, CAL_DONE low,
*                    CALEQ high; CALEQ falls inside the evaluation of k = 23, whose decision calfsm
*                    never reads): the split that the calibration takes for input and reads do not
*                    carry (what the calibration equalizer left when it opened at CLK fall, and the
*                    held rows' leakage since), which calfsm would trim out as offset
*   dv_cal_fire_max_mv  the same at latch fire (sa_core's phil rising through half supply): with
*                    sa_core's kick and the held rows' leakage through the evaluation, both of which
*                    reads carry as well (shown)
*   dv_leak_mv       the input of the read at k = 24 (vx = 0, CALEQ low): the held rows' leakage
*                    over a read, what the calibration would have taken for offset had the lines
*                    floated through CLK high (shown)
*   vd0_end_mv, vd1_end_mv  the integrators at their final reads (bench units); a magnitude above
*                    15.9 means that trip point lies beyond the search's range (shown)
*   t_cal_done_ns    CAL_DONE rising (half supply), ns from the start
* What it does not show: mismatch (the row runs without samples here), column B (SEL stays 0;
* column B's rows hold the same data and leak the same through the same mux path), the trip
* point after a full read (a preset here is an 8 mV read, not a bitline split of 150 mV or more),
* or the input's slope during the transfer: the leakage keeps pulling BLB after phib's start, in
* reads and in calibration alike (the calibration trims out the part of it that these data give,
* all held rows holding 1; dv_cal_fire_max_mv bounds it with the kick).
* Resolution: the searches' last step is 0.0625 mV (bench units), but the leak share at the inputs
* is not quite steady through the first search (ff_hot, measured at latch fire: the zero-input
* differential fell from 1.37 mV right after CAL_DONE to 0.86 mV twenty cycles later, while the
* write driver's floating stack node on the DIN = 0 side settles), and a decision within about
* 0.2 mV of the trip point can change with small numerical differences (the same deck with more
* nodes saved moved a trip point by 0.23 mV): the trip points are good to about 0.3 mV.
* A figure whose measure fails is not printed (its row then has no figure and fails): every
* measure is preset to a sentinel and checked.
* Ideal elements are the bench's stimulus only (sources, the integrators, the input windows);
* none is in the IP.
.include $ROOT/build/column.spice
.include $ROOT/benches/calfsm_cosim.inc
.param tper=4n tch=1.2n tedge=70p
.options method=gear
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
* ---- trim string references: vbmid 0.09 V +- 16 mV (32 segments of 1 mV) through 20 ohm (reference buffers) ----
Vrl rl 0 {0.09 - 16m}
Rrl rl vrefl 20
Vrh rh 0 {0.09 + 16m}
Rrh rh vrefh 20
* ---- every wordline low, SEL = 0 (column A), no write: through their driver impedances ----
Rwl0a vss wl0a 200
Rwl1a vss wl1a 200
Rwl0b vss wl0b 200
Rwl1b vss wl1b 200
Rsel vss sel 1k
Rwe vss we 1k
Rdin vss din 1k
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
* ---- the bench's input vx (bench units, volts): decision reads (even k from 26) take vd0 up to
* 170 ns, vd1 after; preset reads (odd k from 25) take -8 mV up to 170 ns, +8 mV after ----
Vdec dec 0 pulse(0 1 104n 10p 10p 2n 8n)
Vpre pre 0 pulse(0 1 100n 10p 10p 2n 8n)
Vps ps 0 pwl(0 -1 170n -1 170.1n 1)
Bvx vx 0 V = v(dec)*(v(vd0)*(1 - v(ps))/2 + v(vd1)*(1 + v(ps))/2) + v(pre)*v(ps)*8e-3
* ---- input on one of column A's bitlines: 70 uS * |vx| out of BLBA (vx > 0) or BLA (vx < 0),
* only in the CLK-high window (125 ps after CLK rises to 10 ps after it falls, 50 ps edges), only
* while PCHB is high and only once CAL_DONE is high ----
Vmask mask 0 pulse(0 1 125p 50p 50p 1.035n {tper})
Bgate gate 0 V = min(max(v(xcol.pchb)/{vdd}, 0), 1) * v(mask) * (v(done) > {vdd/2} ? 1 : 0)
Bibl xcol.bla 0 I = 70e-6 * max(-v(vx), 0) * v(gate)
Biblb xcol.blba 0 I = 70e-6 * max(v(vx), 0) * v(gate)
* ---- searches: a window 0.62..0.44 ns before the CLK rise after each decision read (even k from
* 26), where Q has settled; vd0 moves after k = 26..40 (gate g0), vd1 after k = 44..58 (gate g1);
* each step is 8 mV halved at each decision (first decisions' falls: 105.235 ns and 177.235 ns) ----
Vwin win 0 pulse(0 1 107.415n 10p 10p 0.17n 8n)
Vg0 g0 0 pwl(0 0 100n 0 100.1n 1 164n 1 164.1n 0)
Vg1 g1 0 pwl(0 0 172n 0 172.1n 1 240n 1 240.1n 0)
Bstep0 step0 0 V = 0.008 * pow(0.5, max(0, floor((time - 105.235e-9) / 8e-9)))
Bstep1 step1 0 V = 0.008 * pow(0.5, max(0, floor((time - 177.235e-9) / 8e-9)))
Bint0 0 vd0 I = 1e-12 * v(win) * v(g0) * (v(done) > {vdd/2} ? 1 : 0) * (v(q) > {vdd/2} ? -1 : 1) * v(step0) / 0.18e-9
Cint0 vd0 0 1p
Rint0 vd0 0 1e15
Bint1 0 vd1 I = 1e-12 * v(win) * v(g1) * (v(done) > {vdd/2} ? 1 : 0) * (v(q) > {vdd/2} ? -1 : 1) * v(step1) / 0.18e-9
Cint1 vd1 0 1p
Rint1 vd1 0 1e15
* ---- every accessed cell holds 1 like the held rows (Q on the BL side high) ----
.ic v(xcol.xbca.xc0.q)={vdd} v(xcol.xbca.xc0.q_bar)=0 v(xcol.xbca.xc1.q)={vdd} v(xcol.xbca.xc1.q_bar)=0
.ic v(xcol.xbcb.xc0.q)={vdd} v(xcol.xbcb.xc0.q_bar)=0 v(xcol.xbcb.xc1.q)={vdd} v(xcol.xbcb.xc1.q_bar)=0
.save v(vdd) v(clk) v(q) v(done) v(caleq) v(rst_n) v(t4) v(t3) v(t2) v(t1) v(t0) v(vd0) v(vd1)
+ v(vx) v(xcol.blm) v(xcol.blmb) v(xcol.bla) v(xcol.blba) v(xcol.pchb) v(xcol.pchg) v(xcol.xsa.phil)
+ v(xcol.xsa.phib) v(mask)
.control
set num_threads=1
* 61 cycles and the CLK rise after the last decision read (where its Q is read)
tran 20p 244.1n 0 0.5n
let hv = v(vdd)[0]/2
let v09 = 0.9*v(vdd)[0]
let nend = length(v(vd0)) - 1
let dvd = v(xcol.blm) - v(xcol.blmb)
* ---- calibration result ----
let t_done = -1
meas tran t_done when v(done)=$&hv rise=1
let cal_ok = t_done gt 0
if cal_ok
  let t_cal_done_ns = t_done*1e9
  print t_cal_done_ns
else
  echo "calcol: CAL_DONE never rose: no figure"
end
let cal_code = 16*(v(t4)[nend] gt hv) + 8*(v(t3)[nend] gt hv) + 4*(v(t2)[nend] gt hv) + 2*(v(t1)[nend] gt hv) + (v(t0)[nend] gt hv)
* ---- differentials after each CLK fall nf (cycle k = nf - 1); a failed measure keeps the
* sentinel -9 V ----
* calibration evaluations whose decisions calfsm reads: cycles k = 2..22 (falls 3..23)
* (at phib's start, the split the evaluation takes as input; at latch fire, with sa_core's kick)
let nfail = 0
let dv_cal_max_mv = 0
let dv_cal_fire_max_mv = 0
let nf = 3
while nf le 23
  let tf = -1
  let tph = -1
  let tpb = -1
  let dvf = -9
  let dvb = -9
  meas tran tf when v(clk)=$&hv fall=$&nf
  if tf gt 0
    meas tran tph when v(xcol.xsa.phil)=$&hv rise=1 td=$&tf
    meas tran tpb when v(xcol.xsa.phib)=$&v09 fall=1 td=$&tf
  end
  if (tph gt tf) and (tpb gt tf)
    meas tran dvf find dvd at=$&tph
    meas tran dvb find dvd at=$&tpb
  end
  if (dvf lt -5) or (dvb lt -5)
    let nfail = nfail + 1
    echo "calcol: no latch fire or phib start measured after CLK fall $&nf"
  else
    let adv = abs(dvb)*1e3
    let dv_cal_max_mv = adv*(adv gt dv_cal_max_mv) + dv_cal_max_mv*(adv le dv_cal_max_mv)
    let adv = abs(dvf)*1e3
    let dv_cal_fire_max_mv = adv*(adv gt dv_cal_fire_max_mv) + dv_cal_fire_max_mv*(adv le dv_cal_fire_max_mv)
  end
  let nf = nf + 1
end
if nfail eq 0
  print dv_cal_max_mv dv_cal_fire_max_mv
end
* reads after CAL_DONE: cycles k = 24..60 (falls 25..61); each read's input (at phib's start,
* once the bench's window has closed) and decision (Q at the next CLK rise, rise nf + 1); presets
* checked against their sign
let nf = 25
let nrfail = 0
let n_preset_wrong = 0
let dv_first = -9
let dv_a0 = -9
let dv_a1 = -9
while nf le 61
  let k = nf - 1
  let tf = -1
  let tpb = -1
  let dvf = -9
  let vxk = -9
  let qk = -9
  let twe = -1
  meas tran tf when v(clk)=$&hv fall=$&nf
  if tf gt 0
    meas tran tpb when v(xcol.xsa.phib)=$&v09 fall=1 td=$&tf
    let tw0 = tf - 0.3e-9
    meas tran twe when v(mask)=0.001 fall=1 td=$&tw0
    let tmid = tf - 0.6e-9
    meas tran vxk find v(vx) at=$&tmid
    let nq = nf + 1
    let tq = -1
    meas tran tq when v(clk)=$&hv rise=$&nq
    if tq gt tf
      meas tran qk find v(q) at=$&tq
    end
  end
  if (tpb gt tf) and (twe gt 0) and (tpb gt twe)
    meas tran dvf find dvd at=$&tpb
  end
  if (dvf lt -5) or (qk lt -5)
    let nrfail = nrfail + 1
    echo "calcol: read k = $&k not measured"
  else
    let dvf_mv = dvf*1e3
    let vxk_mv = vxk*1e3
    let qb1 = qk gt hv
    echo "calcol: read k = $&k: vx = $&vxk_mv mV, BLM - BLMB at phib's start = $&dvf_mv mV, Q = $&qb1"
    if (k ge 25) and (k le 41) and ((k % 2) eq 1) and qb1
      let n_preset_wrong = n_preset_wrong + 1
    end
    if (k ge 43) and (k le 59) and ((k % 2) eq 1) and (qb1 eq 0)
      let n_preset_wrong = n_preset_wrong + 1
    end
  end
  if k eq 24
    let dv_first = dvf
  end
  if k eq 42
    let dv_a0 = dvf
  end
  if k eq 60
    let dv_a1 = dvf
  end
  let nf = nf + 1
end
* integrators at their final reads (k = 42: 169 ns; k = 60: 241 ns)
meas tran vd0f find v(vd0) at=169n
meas tran vd1f find v(vd1) at=241n
let vd0_end_mv = vd0f*1e3
let vd1_end_mv = vd1f*1e3
print vd0_end_mv vd1_end_mv
if (abs(vd0_end_mv) gt 15.9) or (abs(vd1_end_mv) gt 15.9)
  echo "calcol: a search ended at an end of its range: its trip point lies beyond it"
end
if nrfail eq 0
  print n_preset_wrong
end
if cal_ok
  print cal_code
  if dv_first gt -5
    let dv_leak_mv = dv_first*1e3
    print dv_leak_mv
  end
  if (dv_a0 gt -5) and (dv_a1 gt -5)
    let vtrip_after0_mv = dv_a0*1e3
    let vtrip_after1_mv = dv_a1*1e3
    let hyst_mv = vtrip_after0_mv - vtrip_after1_mv
    print vtrip_after0_mv vtrip_after1_mv hyst_mv
    if (nrfail eq 0) and (n_preset_wrong eq 0)
      let big0 = abs(vtrip_after0_mv) ge abs(vtrip_after1_mv)
      let vres_signed_mv = vtrip_after0_mv*big0 + vtrip_after1_mv*(1 - big0)
      let vres_mv = abs(vres_signed_mv)
      print vres_mv
      print vres_signed_mv
    else
      echo "calcol: a preset read decided against its input or a read was not measured: no vres_mv"
    end
  end
end
.endc
.end
