prevdata: shift of a small read's trip point by the previous read or write, inside the column
* The whole column (build/column.spice: bitcol A and B, pch, cmux, wdrv, sa_core, trimdac) at a
* fixed trim code 10000 (T pins through 1 kohm), CALEQ low, SEL = 0 (column A). Run
* `make build/column.spice` first. A0 stores 1 and A1 stores 0 (.ic); the held rows hold 1.
* Clock: T = 4 ns, CLK high 1.2 ns between half-supply points, 70 ps edges, through 200 ohm; cycle
* k rises at k*T. Wordlines rise 125 ps after CLK rises and fall at CLK fall (50 ps edges, 200 ohm);
* WE and DIN change 2 ns after the CLK fall before their cycle (70 ps edges, 200 ohm).
* Cycles: k = 0, 1 start (no wordline; the first evaluation is unstored). Then eight rounds
* j = 0..7 of eight cycles from k = 2 + 8j, each a history cycle and a small read after it:
*   history h = 0  read A0 (a 1)               small read s0
*   history h = 1  read A1 (a 0)               small read s1
*   history h = 2  write A0 <- 1 (WE, DIN = 1)  small read s2
*   history h = 3  write A1 <- 0 (WE, DIN = 0)  small read s3
* (each write keeps its cell's data, so the reads stay what they are; its bitline swings full).
* Small read: every wordline low; the bench pulls one of column A's own bitlines down by a
* current 70 uS * |vx| while CLK is high (125 ps after CLK rises to 10 ps after it falls, 50 ps
* edges) and PCHB is high: vx > 0 pulls BLBA (INN falls), vx < 0 pulls BLA (bitlines only fall).
* vx in bench units gives about 0.65 mV at sa_core's inputs a mV at tt; the bench measures that
* gain, k_in, as d(BLM - BLMB at latch fire)/d(vx) over the first two small reads after a read of
* a 1 (vx 0 and +-16 mV), and prints every trip point at the inputs (k_in * vx).
* Searches: one successive approximation for each history h (vd0..vd3, bench integrators, 1 pF):
* the small read of round j moves its vd against Q by 16 mV / 2^j (Q = 1: the trip lies below),
* in a bench window 0.30..0.22 ns before the next CLK rise, where Q has settled (the bench checks
* Q there equals Q at the rise). Eight decisions: range +-31.9 mV (the trim code is fixed: the
* range holds the uncalibrated offset and the held rows' leakage, about -15 mV in these units at
* sf_hot), last step 0.125 mV (bench units; about 0.08 mV at the inputs).
* Figures (all from this simulation; schematic, transistors):
*   trip_r1_mv, trip_r0_mv, trip_w1_mv, trip_w0_mv  the trip points at the inputs after a read of
*                   a 1, a read of a 0, a write of a 1, a write of a 0 (mV, INP - INN; shown)
*   prev_shift_mv   the largest |trip point - mean of the four|: the prev_data_shift row's figure
*   split_read_mv   the largest |BLM - BLMB| at storage start (sa_core's st rising) in the cycles
*                   of a read (h = 0, 1), mV
*   split_write_mv  the same in the cycles of a write (h = 2, 3), mV
*   bitline_split_mv  the larger of the two: the bitline_split_storage row's figure
*   k_in            gain of the bench's input to the inputs at latch fire (shown)
*   n_hist_wrong    history reads that decided against their cell (0 expected; shown)
* No trip or shift figure if a search ended at its range (|vd| > 31.8 mV), a history read decided
* wrong, Q changed inside a sampling window or a phase was not measured; no split figure if st was
* not measured. Every measure is preset to a sentinel and checked.
* Ideal elements are the bench's stimulus only (sources, the integrators, the input windows);
* none is in the IP.
.include $ROOT/build/column.spice
.param tper=4n tch=1.2n tedge=70p
.options method=gear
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
* ---- wordlines: WL0A in the cycles of h = 0 and 2 (k = 2 + 8j and 6 + 8j), WL1A in those of
* h = 1 and 3 (k = 4 + 8j and 8 + 8j); up from k*T + 125 ps to the CLK fall + 10 ps ----
Vwa1 wa1 0 pulse(0 {vdd} 8.125n 50p 50p 1.035n 32n)
Vwa2 wa2 0 pulse(0 {vdd} 24.125n 50p 50p 1.035n 32n)
Vwb1 wb1 0 pulse(0 {vdd} 16.125n 50p 50p 1.035n 32n)
Vwb2 wb2 0 pulse(0 {vdd} 32.125n 50p 50p 1.035n 32n)
Bwl0a wl0as 0 V = v(wa1) + v(wa2)
Rwl0a wl0as wl0a 200
Bwl1a wl1as 0 V = v(wb1) + v(wb2)
Rwl1a wl1as wl1a 200
Rwl0b vss wl0b 200
Rwl1b vss wl1b 200
* ---- WE high through the write cycles (k = 6 + 8j, 8 + 8j), DIN high through k = 6 + 8j; each
* changes 2 ns after the CLK fall before its cycle ----
Vwe1 we1 0 pulse(0 {vdd} 23.235n 70p 70p 3.93n 32n)
Vwe2 we2 0 pulse(0 {vdd} 31.235n 70p 70p 3.93n 32n)
Bwe wes 0 V = v(we1) + v(we2)
Rwe wes we 200
Vdin dins 0 pulse(0 {vdd} 23.235n 70p 70p 3.93n 32n)
Rdin dins din 200
Xcol wl0a wl1a wl0b wl1b sel we din clk t4 t3 t2 t1 t0 vrefl vrefh caleq q qb vdd vss column
* Q and QB: the calibration logic's input and a few fF of wire
Cq q 0 5f
Cqb qb 0 5f
.ic v(xcol.xbca.xc0.q)={vdd} v(xcol.xbca.xc0.q_bar)=0 v(xcol.xbca.xc1.q)=0 v(xcol.xbca.xc1.q_bar)={vdd}
.ic v(xcol.xbcb.xc0.q)=0 v(xcol.xbcb.xc0.q_bar)={vdd} v(xcol.xbcb.xc1.q)=0 v(xcol.xbcb.xc1.q_bar)={vdd}
* ---- small reads: s_h selects history h's search in the small-read cycle k = 3 + 8j + 2h ----
Vs0 s0 0 pulse(0 1 11.5n 10p 10p 3.98n 32n)
Vs1 s1 0 pulse(0 1 19.5n 10p 10p 3.98n 32n)
Vs2 s2 0 pulse(0 1 27.5n 10p 10p 3.98n 32n)
Vs3 s3 0 pulse(0 1 35.5n 10p 10p 3.98n 32n)
Bvx vx 0 V = v(s0)*v(vd0) + v(s1)*v(vd1) + v(s2)*v(vd2) + v(s3)*v(vd3)
* the wordline window of the small read (CLK high), and PCHB high (the bitlines released)
Vmask mask 0 pulse(0 1 125p 50p 50p 1.035n {tper})
Bgate gate 0 V = min(max(v(xcol.pchb)/{vdd}, 0), 1)*v(mask)
Bibla xcol.bla 0 I = 70e-6*max(-v(vx), 0)*v(gate)
Biblba xcol.blba 0 I = 70e-6*max(v(vx), 0)*v(gate)
* ---- searches: history h's window 0.30..0.22 ns before CLK rise k = 4 + 8j + 2h, step 16 mV / 2^j ----
Bdq dq 0 V = v(q) > {vdd/2} ? 1 : 0
Vw0 w0 0 pulse(0 1 15.735n 10p 10p 0.07n 32n)
Vw1 w1 0 pulse(0 1 23.735n 10p 10p 0.07n 32n)
Vw2 w2 0 pulse(0 1 31.735n 10p 10p 0.07n 32n)
Vw3 w3 0 pulse(0 1 39.735n 10p 10p 0.07n 32n)
Bi0 0 vd0 I = 1e-12*v(w0)*(1 - 2*v(dq))*16e-3*pow(0.5, floor((time - 14.38e-9)/32e-9))/0.08e-9
Bi1 0 vd1 I = 1e-12*v(w1)*(1 - 2*v(dq))*16e-3*pow(0.5, floor((time - 22.38e-9)/32e-9))/0.08e-9
Bi2 0 vd2 I = 1e-12*v(w2)*(1 - 2*v(dq))*16e-3*pow(0.5, floor((time - 30.38e-9)/32e-9))/0.08e-9
Bi3 0 vd3 I = 1e-12*v(w3)*(1 - 2*v(dq))*16e-3*pow(0.5, floor((time - 38.38e-9)/32e-9))/0.08e-9
Cv0 vd0 0 1p
Cv1 vd1 0 1p
Cv2 vd2 0 1p
Cv3 vd3 0 1p
Rv0 vd0 0 1e15
Rv1 vd1 0 1e15
Rv2 vd2 0 1e15
Rv3 vd3 0 1e15
.save v(vdd) v(clk) v(q) v(vx) v(vd0) v(vd1) v(vd2) v(vd3) v(xcol.blm) v(xcol.blmb)
+ v(xcol.xsa.st) v(xcol.xsa.phil) v(xcol.pchb) v(wl0a) v(wl1a) v(we)
.control
set num_threads=1
* 66 cycles and the last decision's CLK rise; TSTEP 50 ps, the error control sets the step
tran 50p 264.1n
let hv = v(vdd)[0]/2
let tenth = v(vdd)[0]/10
let nend = length(v(vd0)) - 1
let dvd = v(xcol.blm) - v(xcol.blmb)
let nmiss = 0
let n_hist_wrong = 0
let n_unsettled = 0
let nst = 0
let split_read_mv = 0
let split_write_mv = 0
let dvf00 = -9
let dvf01 = -9
let vx00 = -9
let vx01 = -9
let j = 0
while j le 7
  let h = 0
  while h le 3
    * history cycle kh (rise kh + 1, fall kh + 1), small read kh + 1, its decision at rise kh + 3
    let kh = 2 + 8*j + 2*h
    let rh = kh + 1
    let rs = kh + 2
    let rn = kh + 3
    let tfh = -1
    let tst = -1
    let trs = -1
    let trn = -1
    let tpl = -1
    meas tran tfh when v(clk)=$&hv fall=$&rh
    meas tran trs when v(clk)=$&hv rise=$&rs
    meas tran trn when v(clk)=$&hv rise=$&rn
    if tfh gt 0
      meas tran tst when v(xcol.xsa.st)=$&hv rise=1 td=$&tfh
    end
    if trs gt 0
      meas tran tpl when v(xcol.xsa.phil)=$&tenth rise=1 td=$&trs
    end
    * bitline split at storage start after the history's evaluation
    if (tst gt tfh) and (tst lt trs)
      meas tran spl find dvd at=$&tst
      let aspl = abs(spl)*1e3
      if h le 1
        let split_read_mv = max(split_read_mv, aspl)
      else
        let split_write_mv = max(split_write_mv, aspl)
      end
      let nst = nst + 1
    else
      echo "prevdata: round $&j history $&h: storage start not measured"
    end
    if (trs gt tfh) and (trn gt trs) and (tpl gt trs) and (tpl lt trn)
      * the history's decision (read before the small read's rise) and the small read's
      meas tran qh find v(q) at=$&trs
      let tq0 = trn - 0.30e-9
      meas tran q0 find v(q) at=$&tq0
      meas tran q1 find v(q) at=$&trn
      meas tran vxs find v(vx) at=$&tpl
      meas tran dvf find dvd at=$&tpl
      if (h eq 0) and (qh lt hv)
        let n_hist_wrong = n_hist_wrong + 1
      end
      if (h eq 1) and (qh gt hv)
        let n_hist_wrong = n_hist_wrong + 1
      end
      if (q0 gt hv) ne (q1 gt hv)
        let n_unsettled = n_unsettled + 1
      end
      if (h eq 0) and (j eq 0)
        let dvf00 = dvf
        let vx00 = vxs
      end
      if (h eq 0) and (j eq 1)
        let dvf01 = dvf
        let vx01 = vxs
      end
      let vxs_mv = vxs*1e3
      let dvf_mv = dvf*1e3
      let qhb = qh gt hv
      let qsb = q1 gt hv
      echo "prevdata: round $&j history $&h: Q $&qhb; small read vx $&vxs_mv, BLM - BLMB at fire $&dvf_mv mV, Q $&qsb"
    else
      let nmiss = nmiss + 1
      echo "prevdata: round $&j history $&h: small read not measured"
    end
    let h = h + 1
  end
  let j = j + 1
end
print n_hist_wrong n_unsettled nmiss
* ---- bitline split at storage start ----
if nst eq 32
  let bitline_split_mv = max(split_read_mv, split_write_mv)
  print split_read_mv split_write_mv bitline_split_mv
else
  echo "prevdata: a storage start was not measured: no bitline_split_mv"
end
* ---- trip points ----
let vd0_mv = v(vd0)[nend]*1e3
let vd1_mv = v(vd1)[nend]*1e3
let vd2_mv = v(vd2)[nend]*1e3
let vd3_mv = v(vd3)[nend]*1e3
print vd0_mv vd1_mv vd2_mv vd3_mv
let kok = (dvf00 gt -5) and (dvf01 gt -5) and (abs(vx01 - vx00) gt 1e-3)
let sok = kok and (nmiss eq 0) and (n_hist_wrong eq 0) and (n_unsettled eq 0)
if (abs(vd0_mv) gt 31.8) or (abs(vd1_mv) gt 31.8) or (abs(vd2_mv) gt 31.8) or (abs(vd3_mv) gt 31.8)
  echo "prevdata: a search ended at its +-32 mV range: no trip point"
  let sok = 0
end
if sok
  let k_in = (dvf01 - dvf00)/(vx01 - vx00)
  let trip_r1_mv = k_in*vd0_mv
  let trip_r0_mv = k_in*vd1_mv
  let trip_w1_mv = k_in*vd2_mv
  let trip_w0_mv = k_in*vd3_mv
  let tmean = (trip_r1_mv + trip_r0_mv + trip_w1_mv + trip_w0_mv)/4
  let prev_shift_mv = max(max(abs(trip_r1_mv - tmean), abs(trip_r0_mv - tmean)), max(abs(trip_w1_mv - tmean), abs(trip_w0_mv - tmean)))
  print k_in trip_r1_mv trip_r0_mv trip_w1_mv trip_w0_mv
  print prev_shift_mv
else
  echo "prevdata: a search or a check failed (see above): no trip point, no prev_shift_mv"
end
.endc
.end
