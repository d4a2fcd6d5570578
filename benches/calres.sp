calres: residual offset of sa_core after start-up calibration by calfsm, in one transient
* sa_core with trimdac, driven by calfsm (rtl/calfsm.sv in ngspice through d_cosim and Icarus,
* benches/calfsm_cosim.inc; run `make build/calfsm.vvp` first). The bitlines are two sources at the
* supply common mode, each through 1 kohm into 70 fF (one bitline's estimated load).
* Start-up: RST_N low, released at 4.2 ns (CLK low, one cycle after the start), CAL high; the first
* CLK fall after the release is f1 (5.7 ns) and CAL_DONE rises after f22 (89.7 ns). Throughout the
* calibration both inputs are equal (zero differential), as in a read with every wordline low.
* Residual: once the code holds, a successive-approximation search of the trip point, as in
* benches/offset.sp, in the same transient: the differential input vd is added only while a read
* would be on (CLK rise + 0.15 ns to CLK fall + 0.8 ns), so every storage sees equal inputs. The
* evaluation at f23 is the first of the final code; decisions f23..f31 (nine) each move vd against
* Q by 16 mV / 2^(k-1) (Q = 1: the trip point lies below vd). vd is held on a bench integrator, 1 pF,
* charged in a 0.9 ns window in CLK low and only while CAL_DONE is high; after nine decisions vd is
* within 0.0625 mV of the trip point. Range +-32 mV: a trip point beyond it leaves vd at an end
* (|vd| > 31.8 mV), which fails the 2.5 mV limit by itself; if CAL_DONE never rises, its measure
* fails and nothing is printed.
* Figures (all from this simulation):
*   vres_mv          |trip point|, INP - INN, after calibration (mV); the row's figure
*   vres_signed_mv   the trip point with its sign (mV)
*   cal_code         final code 0..31 from T4..T0 at trimdac's pins, at the end
*   vbpn_mv          VBP - VBN at the end (mV): the code's trim on the plate taps
*   t_cal_done_ns    RST_N rising (half supply) to CAL_DONE rising
*   t_code_ns        CLK falling (f6, the first fall at which T[4:0] must change: bit 3 set) to the
*                    first T bit crossing half supply at trimdac's pins
*   t_phib_ns        the same CLK fall to sa_core's phib rising (plates back on their taps)
*   code_before_phib 1 if t_code_ns < t_phib_ns: the new code lands while the plates are grounded,
*                    before the next storage
*   n_alt_wrong      after the search, the input alternates +2.5 / -2.5 mV for six reads (CLK falls
*                    33..38, code held): the number of decisions that are wrong (0 for a residual
*                    within the limit whatever the previous decision was)
* Ideal elements here are the bench's stimulus only (sources, integrator, mask); none is in the IP.
* CLK rises at 0.5 ns + 4 ns k and falls (50 %) at 1.7 ns + 4 ns k; plain numbers throughout.
.include $ROOT/benches/calfsm_cosim.inc
.save v(clk) v(vdd) v(vd) v(inp) v(inn) v(q) v(rst_n) v(done) v(t4) v(t3) v(t2) v(t1) v(t0)
+ v(vbp) v(vbn) v(xsa.phib)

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

* references for the trim string: vbmid 0.09 V +- 15.5 mV, through 20 ohm
Vrl vrls 0 {0.09 - 0.0155}
Vrh vrhs 0 {0.09 + 0.0155}
Rrl vrls vrefl 20
Rrh vrhs vrefh 20

* read window mask: 0.15 ns after CLK rises to 0.8 ns after it falls, 100 ps edges
Vmask mask 0 pulse(0 1 0.65n 100p 100p 1.75n 4n)
* after the search (from 128 ns) vd is dropped and the check input vt alternates +-2.5 mV
Vvt vt 0 pwl(0 0 128n 0 128.1n 2.5m 130.9n 2.5m 131n -2.5m 134.9n -2.5m 135n 2.5m 138.9n 2.5m
+ 139n -2.5m 142.9n -2.5m 143n 2.5m 146.9n 2.5m 147n -2.5m)
Binp inps 0 V = {vdd} + 0.5*(v(vd)*(time < 128e-9 ? 1 : 0) + v(vt))*v(mask)
Binn inns 0 V = {vdd} - 0.5*(v(vd)*(time < 128e-9 ? 1 : 0) + v(vt))*v(mask)
Rinp inps inp 1k
Rinn inns inn 1k
Cinp inp 0 70f
Cinn inn 0 70f

* search: window 1.2 ns to 2.1 ns after each CLK fall from f23 (93.7 ns); step 16 mV halved each
* decision; the integrator moves only while CAL_DONE is high
Vwin win 0 pulse(0 1 94.9n 10p 10p 0.89n 4n)
Bstep step 0 V = 0.016 * pow(0.5, max(0, floor((time - 93.7e-9) / 4e-9)))
Bint 0 vd I = 1e-12 * v(win) * (v(done) > {vdd/2} ? 1 : 0) * (v(q) > {vdd/2} ? -1 : 1) * v(step) / 0.9e-9
Cint vd 0 1p
Rint vd 0 1e15

xsa inp inn vbp vbn clk pchb q qb vdd vss sa_core
xdac vrefl vrefh t4 t3 t2 t1 t0 0 vbp vbn vdd vss trimdac
xfsm clk rst_n cal q t4 t3 t2 t1 t0 done vdd vss calfsm_x
* PCHB's load in the column: pch x2 and wdrv gates (about 15 fF)
Cpchb pchb 0 15f
* Q drives calfsm's input (about 5 fF); QB the same load for balance
Cq q 0 5f
Cqb qb 0 5f
* CAL_DONE drives a few gates of the column's control
Cdone done 0 10f

.control
set num_threads=1
tran 10p 152n
let hv = v(vdd)[0] / 2
* ---- residual: vd after the ninth decision's step ----
meas tran t_rel when v(rst_n)=$&hv rise=1
meas tran t_done when v(done)=$&hv rise=1
let t_cal_done_ns = (t_done - t_rel) * 1e9
let nend = length(v(vd)) - 1
meas tran vdend find v(vd) at=127.9n
let vres_signed_mv = vdend * 1000
let vres_mv = abs(vres_signed_mv)
* the search's path: vd (mV) as each of the nine decisions is taken (CLK falls 24..32 from the start)
let kf = 24
while kf le 32
  meas tran vdk find v(vd) when v(clk)=$&hv fall=$&kf
  let vdk_mv = vdk * 1000
  echo "calres: decision at CLK fall $&kf, vd = $&vdk_mv mV"
  let kf = kf + 1
end
if vres_mv gt 31.8
  echo "calres: the search ended at an end of its +-32 mV range: the trip point lies beyond it"
end
* ---- final code at trimdac's pins ----
let cal_code = 16*(v(t4)[nend] gt hv) + 8*(v(t3)[nend] gt hv) + 4*(v(t2)[nend] gt hv) + 2*(v(t1)[nend] gt hv) + (v(t0)[nend] gt hv)
let vbpn_mv = (v(vbp)[nend] - v(vbn)[nend]) * 1000
* ---- DR4: at f6 (the 7th CLK fall from the start) T3 must rise; the code lands before phib ----
meas tran tf6 when v(clk)=$&hv fall=7
meas tran b4f find v(t4) at=$&tf6
meas tran b3f find v(t3) at=$&tf6
meas tran b2f find v(t2) at=$&tf6
meas tran b1f find v(t1) at=$&tf6
meas tran b0f find v(t0) at=$&tf6
* number of T bits that differ from their state at f6, by their half-supply crossings
let dcode = abs((v(t4) gt hv) - (b4f gt hv)) + abs((v(t3) gt hv) - (b3f gt hv)) + abs((v(t2) gt hv) - (b2f gt hv)) + abs((v(t1) gt hv) - (b1f gt hv)) + abs((v(t0) gt hv) - (b0f gt hv))
meas tran tcode when dcode=0.5 rise=1 td=$&tf6
meas tran tphib when v(xsa.phib)=$&hv rise=1 td=$&tf6
let t_code_ns = (tcode - tf6) * 1e9
let t_phib_ns = (tphib - tf6) * 1e9
let code_before_phib = t_code_ns lt t_phib_ns
print vres_mv vres_signed_mv cal_code vbpn_mv t_cal_done_ns
* ---- the limit itself: +2.5, -2.5, +2.5, -2.5, +2.5, -2.5 mV at CLK falls 33..38, each read
* 1.5 ns after its fall; a comparator whose decision follows its history fails here ----
let n_alt_wrong = 0
let kf = 33
while kf le 38
  meas tran tfk when v(clk)=$&hv fall=$&kf
  let tq = tfk + 1.5e-9
  meas tran qk find v(q) at=$&tq
  let want = (kf % 2) eq 1
  let n_alt_wrong = n_alt_wrong + ((qk gt hv) ne want)
  let kf = kf + 1
end
print t_code_ns t_phib_ns code_before_phib n_alt_wrong
.endc
.end
