* fsmcosim: calibration FSM in ngspice (d_cosim, Icarus) driving the trim DAC, with its half step
* One calfsm_x (rtl/calfsm.sv through benches/calfsm_cosim.inc) drives a trimdac whose CALEQ is
* NOT CAL_DONE (a kit inverter, as in the column). The bench plays sa_core's Q:
*   part 1  Q held low: every decision asks for more code; the search must end at 11111
*   part 2  Q held high after a new reset: it must end at 00000
*   parts 3 and 4, each after a new reset: Q from a comparator stand-in for sa_core that reads the
*           trimdac's own VBP - VBN: Q = 1 ("the code is too high") when VBP - VBN > vt, where vt
*           is the threshold the offset needs, set 0.3 mV under (part 3) and 0.3 mV over (part 4)
*           the boundary between held codes 20 and 21 (the middle of their static VBP - VBN,
*           measured on two more trimdacs, Xst20 and Xst21). While CALEQ is high the
*           search sees every code half a step low, so the held code must be the nearest one:
*           20 in part 3 and 21 in part 4 (a plain search without the half step ends on 20 in both).
* Run `make build/calfsm.vvp` first; the deck runs $ROOT/build/calfsm.vvp.
* Clock at 250 MHz, tCH 1.2 ns at half supply, 70 ps edges, through 200 ohm, as the column's.
*   part 1: RST_N low until 6.6 ns (CLK low); f1 = 9.24 ns, CAL_DONE after f22 = 93.24 ns
*   part 2: RST_N low 100.6 .. 110.6 ns, Q high from 102 ns; f1 = 113.24 ns, f22 = 197.24 ns
*   part 3: RST_N low 205.6 .. 215.6 ns; f22 = 301.24 ns
*   part 4: RST_N low 309.6 .. 319.6 ns; f22 = 405.24 ns
* Figures (all from this simulation):
*   code_q0          code after part 1, from T4..T0 at the trimdac's pins (expect 31)
*   code_q1          code after part 2 (expect 0)
*   vdiff_q0_mv      VBP - VBN of the trimdac after part 1 (about +29.5 mV: 31 steps of 0.95)
*   vdiff_q1_mv      VBP - VBN after part 2 (about -29.5 mV)
*   held20_mv, held21_mv  static VBP - VBN of held codes 20 and 21 (Xst20, Xst21)
*   code_under       held code after part 3 (expect 20)
*   code_over        held code after part 4 (expect 21)
*   res_under_mv, res_over_mv  held VBP - VBN minus vt after parts 3 and 4: within half a step
*   halfstep_wrong   number of parts 3 and 4 whose held code is not the nearest (expect 0)
*   t_cal_done_ns    RST_N release to CAL_DONE rising, part 1 (22 CLK falls after the release
*                    less 2.6 ns of CLK low before f1, plus the logic delay: about 85 ns)
*   t_clk_code_ns    CLK falling (f6, first code change: T3 rises) to T3 at half supply at the
*                    trimdac
*   done_low_in_reset  1 if CAL_DONE is low during the second reset (0: it stayed high)
.include $ROOT/benches/calfsm_cosim.inc
.param tedge=70p
.param vbmid=0.09
Vdd vdd 0 {vdd}
* clock: tCH 1.2 ns between half-supply points (pulse width 1.2 ns less one edge)
Vclk clks 0 pulse(0 {vdd} 0 {tedge} {tedge} {1.2n-tedge} 4n)
Rclk clks clk 200
* reset: low at power-up, released at 6.6 ns; low again for 10 ns before parts 2, 3 and 4
Vrst rsts 0 pwl(0 0 6.6n 0 {6.6n+tedge} {vdd} 100.6n {vdd} {100.6n+tedge} 0 110.6n 0
+ {110.6n+tedge} {vdd} 205.6n {vdd} {205.6n+tedge} 0 215.6n 0 {215.6n+tedge} {vdd}
+ 309.6n {vdd} {309.6n+tedge} 0 319.6n 0 {319.6n+tedge} {vdd})
Rrst rsts rst_n 1k
* calibration request: high throughout (read at the first fall after each release)
Vcal cals 0 {vdd}
Rcal cals cal 1k
* sa_core's Q: parts 1 and 2 a fixed level (low, then high from 102 ns, inside the second reset);
* from 205 ns (inside the third reset) the comparator stand-in on VBP - VBN against vt. vt is the
* middle of the static VBP - VBN of held codes 20 and 21 (on Xst20, Xst21), 0.3 mV lower until
* 310 ns (part 3) and 0.3 mV higher after (part 4; the step falls inside the fourth reset). The
* stand-in's tanh is 0.02 mV wide, far inside the 0.3 mV margins. (d_cosim's Icarus run cannot be
* restarted, so the deck runs one transient and no operating point of its own.)
Vq qs 0 pwl(0 0 102n 0 {102n+tedge} {vdd})
Bvt vt 0 V = (v(p20) - v(n20) + v(p21) - v(n21))/2 + (time < 310n ? -0.3m : 0.3m)
Bq qb 0 V = time < 205n ? v(qs) : {vdd}/2*(1 + tanh((v(vbp) - v(vbn) - v(vt))/2e-5))
Rq qb q 1k
Cq q 0 5f
* trim DAC: references vbmid -+ 16 mV through 20 ohm each, as in the column
Vrl rl 0 {vbmid-16m}
Rrl rl vrefl 20
Vrh rh 0 {vbmid+16m}
Rrh rh vrefh 20
Xfsm clk rst_n cal q t4 t3 t2 t1 t0 done vdd 0 calfsm_x
* CALEQ = NOT CAL_DONE: kit inverter 2:1, w=1 NMOS, as in the column's benches
XMQP caleq done vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQN caleq done 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdac vrefl vrefh t4 t3 t2 t1 t0 caleq vbp vbn vdd 0 trimdac
Cdone done 0 10f
* Xst20, Xst21: two more trimdacs, each on references of its own (the same levels and 20 ohm),
* held codes 20 (10100) and 21 (10101) from static bench levels through 1 kohm, CALEQ low: the
* static VBP - VBN of the two codes
Rsh vdd hi1 1k
Rsl lo1 0 1k
Rrl20 rl vrefl20 20
Rrh20 rh vrefh20 20
Rrl21 rl vrefl21 20
Rrh21 rh vrefh21 20
Xst20 vrefl20 vrefh20 hi1 lo1 hi1 lo1 lo1 lo1 p20 n20 vdd 0 trimdac
Xst21 vrefl21 vrefh21 hi1 lo1 hi1 lo1 hi1 lo1 p21 n21 vdd 0 trimdac
.save v(clk) v(rst_n) v(q) v(t4) v(t3) v(t2) v(t1) v(t0) v(done) v(caleq) v(vbp) v(vbn) v(vdd)
.save v(vt) v(p20) v(n20) v(p21) v(n21)
.control
set num_threads=1
* ---- the four calibrations ----
tran 50p 414n
meas tran vsup find v(vdd) at=1n
let half = vsup/2
meas tran v4a find v(t4) at=99n
meas tran v3a find v(t3) at=99n
meas tran v2a find v(t2) at=99n
meas tran v1a find v(t1) at=99n
meas tran v0a find v(t0) at=99n
meas tran v4b find v(t4) at=204n
meas tran v3b find v(t3) at=204n
meas tran v2b find v(t2) at=204n
meas tran v1b find v(t1) at=204n
meas tran v0b find v(t0) at=204n
meas tran v4c find v(t4) at=308n
meas tran v3c find v(t3) at=308n
meas tran v2c find v(t2) at=308n
meas tran v1c find v(t1) at=308n
meas tran v0c find v(t0) at=308n
meas tran v4d find v(t4) at=413n
meas tran v3d find v(t3) at=413n
meas tran v2d find v(t2) at=413n
meas tran v1d find v(t1) at=413n
meas tran v0d find v(t0) at=413n
let code_q0 = 16*(v4a gt half) + 8*(v3a gt half) + 4*(v2a gt half) + 2*(v1a gt half) + (v0a gt half)
let code_q1 = 16*(v4b gt half) + 8*(v3b gt half) + 4*(v2b gt half) + 2*(v1b gt half) + (v0b gt half)
let code_under = 16*(v4c gt half) + 8*(v3c gt half) + 4*(v2c gt half) + 2*(v1c gt half) + (v0c gt half)
let code_over = 16*(v4d gt half) + 8*(v3d gt half) + 4*(v2d gt half) + 2*(v1d gt half) + (v0d gt half)
meas tran vpa find v(vbp) at=99n
meas tran vna find v(vbn) at=99n
meas tran vpb find v(vbp) at=204n
meas tran vnb find v(vbn) at=204n
meas tran vpc find v(vbp) at=308n
meas tran vnc find v(vbn) at=308n
meas tran vtc find v(vt) at=308n
meas tran vpd find v(vbp) at=413n
meas tran vnd find v(vbn) at=413n
meas tran vtd find v(vt) at=413n
meas tran vceq find v(caleq) at=413n
meas tran d20 find v(p20) at=300n
meas tran e20 find v(n20) at=300n
meas tran d21 find v(p21) at=300n
meas tran e21 find v(n21) at=300n
let held20_mv = (d20 - e20)*1e3
let held21_mv = (d21 - e21)*1e3
let vdiff_q0_mv = (vpa - vna)*1e3
let vdiff_q1_mv = (vpb - vnb)*1e3
let res_under_mv = (vpc - vnc - vtc)*1e3
let res_over_mv = (vpd - vnd - vtd)*1e3
let halfstep_wrong = (code_under ne 20) + (code_over ne 21)
meas tran t_rel when v(rst_n)=half rise=1
meas tran t_done when v(done)=half rise=1
let t_cal_done_ns = (t_done - t_rel)*1e9
meas tran t_clk_code trig v(clk) val=half fall=8 targ v(t3) val=half rise=1
let t_clk_code_ns = t_clk_code*1e9
meas tran vdone_rst find v(done) at=105n
let done_low_in_reset = vdone_rst lt half
let caleq_low_held = vceq lt half
print code_q0
print code_q1
print vdiff_q0_mv
print vdiff_q1_mv
print held20_mv
print held21_mv
print code_under
print code_over
print res_under_mv
print res_over_mv
print halfstep_wrong
print caleq_low_held
print t_cal_done_ns
print t_clk_code_ns
print done_low_in_reset
.endc
.end
