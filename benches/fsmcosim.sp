* fsmcosim: calibration FSM in ngspice (d_cosim, Icarus) driving the trim DAC, Q held 0 then 1
* One calfsm_x (rtl/calfsm.sv through benches/calfsm_cosim.inc) drives a trimdac; the bench plays
* sa_core: Q is held low for the first calibration (every decision asks for more code: the search
* must end at 11111) and high for the second, after a new reset (it must end at 00000).
* Run `make build/calfsm.vvp` first; the deck runs $ROOT/build/calfsm.vvp.
* Clock at 250 MHz, tCH 1.2 ns at half supply, 70 ps edges, through 200 ohm, as the column's.
*   part 1: RST_N low until 6.6 ns (CLK low); f1 = 9.24 ns, CAL_DONE after f22 = 93.24 ns
*   part 2: RST_N low 100.6 .. 110.6 ns, Q high from 102 ns; f1 = 113.24 ns, f22 = 197.24 ns
* Figures (all from this simulation):
*   code_q0          code after part 1, from T4..T0 at the trimdac's pins (expect 31)
*   code_q1          code after part 2 (expect 0)
*   vdiff_q0_mv      VBP - VBN of the trimdac after part 1 (expect about +31 mV)
*   vdiff_q1_mv      VBP - VBN after part 2 (expect about -31 mV)
*   t_cal_done_ns    RST_N release to CAL_DONE rising, part 1 (22 CLK falls after the release
*                    less 2.6 ns of CLK low before f1, plus the logic delay: about 85 ns)
*   t_clk_code_ns    CLK falling (f6, first code change: T3 rises) to T3 at half supply at the
*                    trimdac: the code must land well before the plates return at 0.67 ns
*   done_low_in_reset  1 if CAL_DONE is low during the second reset (0: it stayed high)
.include $ROOT/benches/calfsm_cosim.inc
.param tedge=70p
Vdd vdd 0 {vdd}
* clock: tCH 1.2 ns between half-supply points (pulse width 1.2 ns less one edge)
Vclk clks 0 pulse(0 {vdd} 0 {tedge} {tedge} {1.2n-tedge} 4n)
Rclk clks clk 200
* reset: low at power-up, released at 6.6 ns; low again 100.6 .. 110.6 ns
Vrst rsts 0 pwl(0 0 6.6n 0 {6.6n+tedge} {vdd} 100.6n {vdd} {100.6n+tedge} 0 110.6n 0
+ {110.6n+tedge} {vdd})
Rrst rsts rst_n 1k
* calibration request: high throughout (read at the first fall after each release)
Vcal cals 0 {vdd}
Rcal cals cal 1k
* sa_core's Q stand-in: low in part 1, high from 102 ns (inside the second reset)
Vq qs 0 pwl(0 0 102n 0 {102n+tedge} {vdd})
Rq qs q 1k
Cq q 0 5f
* trim DAC: references through 20 ohm each, as in the column
Vrl rl 0 0.1045
Rrl rl vrefl 20
Vrh rh 0 0.1355
Rrh rh vrefh 20
Xfsm clk rst_n cal q t4 t3 t2 t1 t0 done vdd 0 calfsm_x
Xdac vrefl vrefh t4 t3 t2 t1 t0 0 vbp vbn vdd 0 trimdac
Cdone done 0 10f
.save v(clk) v(rst_n) v(q) v(t4) v(t3) v(t2) v(t1) v(t0) v(done) v(vbp) v(vbn) v(vdd)
.control
set num_threads=1
tran 50p 205n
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
let code_q0 = 16*(v4a gt half) + 8*(v3a gt half) + 4*(v2a gt half) + 2*(v1a gt half) + (v0a gt half)
let code_q1 = 16*(v4b gt half) + 8*(v3b gt half) + 4*(v2b gt half) + 2*(v1b gt half) + (v0b gt half)
meas tran vpa find v(vbp) at=99n
meas tran vna find v(vbn) at=99n
meas tran vpb find v(vbp) at=204n
meas tran vnb find v(vbn) at=204n
let vdiff_q0_mv = (vpa - vna)*1e3
let vdiff_q1_mv = (vpb - vnb)*1e3
meas tran t_rel when v(rst_n)=half rise=1
meas tran t_done when v(done)=half rise=1
let t_cal_done_ns = (t_done - t_rel)*1e9
meas tran t_clk_code trig v(clk) val=half fall=8 targ v(t3) val=half rise=1
let t_clk_code_ns = t_clk_code*1e9
meas tran vdone_rst find v(done) at=105n
let done_low_in_reset = vdone_rst lt half
print code_q0
print code_q1
print vdiff_q0_mv
print vdiff_q1_mv
print t_cal_done_ns
print t_clk_code_ns
print done_low_in_reset
.endc
.end
