phases: sa_core's phase chain against the clock, sa_core alone at 250 MHz
* sa_core alone (schematic, or the drawn core's extraction where the configuration gives its
* layout). Clock: 250 MHz, CLK high 1.2 ns between half-supply points, 70 ps edges, through 200 ohm;
* CLK k rises at 0.535 ns + 4 ns k and falls 1.2 ns later, so CLK is low 2.8 ns a cycle.
* Inputs: each at the supply (the precharged bitlines' common mode) through 1 kohm into 70 fF;
* while sa_core's own PCHB is high (bitlines released) one side falls by a read of 100 mV, its sign
* alternating from cycle to cycle (cycles 0 and 2 INN falls: Q = 1; cycle 1 INP falls: Q = 0),
* so Q changes in every evaluation and its settling can be timed. The read's sign steps 0.5 ns
* before each CLK rise, while PCHB is low, so no read is ever stored.
* Plate taps VBP/VBN: vbmid 0.09 V -+ 0.5 mV through 1 kohm each (the trim DAC's mid code and tap
* resistance). PCHB carries the column's 15 fF, Q and QB 10 fF each.
* Everything is timed from CLK's own falling edge of the third cycle (CLK through half supply,
* 9.735 ns), by sa_core's phases (v(xsa.NAME)), each through half supply:
*   t_phib_ns    phib falling: the plates leave their taps, the evaluation starts (shown)
*   t_phil_ns    phil rising: the latch fires on Di (shown)
*   t_q_ns       Q rising through 90 % of the supply after that: the decision settled (shown; not
*                printed when Q does not get there before CLK rises, the bench's may_fail)
*   t_st_rise_ns st rising after that: storage starts (d14) (shown)
*   t_st_fall_ns st falling after that: storage ends (d19, or CLK rising as the guard) (shown)
*   t_clk_rise_ns the next CLK rise (shown)
*   t_d7_ns, t_d14_ns  the chain's taps that end the evaluation and start the storage, for the
*                record (shown; each its first forward crossing after CLK falls). d19, which ends
*                the window, is not timed: at ss_cold CLK rising resets the chain before d19 falls,
*                and st falling (the guard) is the figure
*   eval_ns        CLK fall to latch fire (t_phil_ns): the evaluation_time row's figure
*   storage_ns     t_st_fall_ns - t_st_rise_ns: the storage_window row's figure
*   cycle_spare_ns t_clk_rise_ns - t_st_fall_ns: the cycle_spare row's figure (negative when CLK
*                  rising, not d19, ended the storage)
* No figure is printed if a phase was not found in its place (each measure is preset to a sentinel
* and checked): a phase that misses its cycle fails the rows.
* Ideal elements here are the bench's stimulus only (sources, the read's gate); none is in the IP.
.param vbmid=0.09 vread=0.1
Vdd vdd 0 {vdd}
Vss vss 0 0
* clock: 250 MHz, CLK high 1.2 ns, 70 ps edges, through 200 ohm
Vclk clks 0 pulse(0 {vdd} 0.5n 70p 70p 1.13n 4n)
Rclk clks clk 200
* plate taps: the mid code's levels (vbmid -+ 0.5 mV) through 1 kohm each
Vbp vbps 0 {vbmid+0.5m}
Vbn vbns 0 {vbmid-0.5m}
Rbp vbps vbp 1k
Rbn vbns vbn 1k
* the read's sign: +1 in cycles 0 and 2, -1 in cycles 1 and 3 (steps 0.5 ns before CLK rises)
Vx vx 0 pwl(0 1 4.0n 1 4.01n -1 8.0n -1 8.01n 1 12.0n 1 12.01n -1)
* inputs at the supply through 1 kohm into 70 fF; the read only while PCHB is high
Bgate gate 0 V = min(max(v(pchb)/{vdd}, 0), 1)
Binp inps 0 V = {vdd} - {vread}*max(-v(vx), 0)*v(gate)
Binn inns 0 V = {vdd} - {vread}*max(v(vx), 0)*v(gate)
Rinp inps inp 1k
Rinn inns inn 1k
Cinp inp 0 70f
Cinn inn 0 70f
xsa inp inn vbp vbn clk pchb q qb vdd vss sa_core
Cpch pchb 0 15f
Cq q 0 10f
Cqb qb 0 10f
.save v(vdd) v(clk) v(q) v(pchb) v(inp) v(inn) v(xsa.phib) v(xsa.phil) v(xsa.st) v(xsa.d7)
+ v(xsa.d14)
.control
set num_threads=1
tran 5p 13.5n
let hv = v(vdd)[0]/2
let q90 = 0.9*v(vdd)[0]
* every measure preset to a sentinel; each phase is searched for after the one before it
let tf = -1
let tr = -1
let tpb = -1
let tpl = -1
let tq = -1
let tsr = -1
let tsf = -1
let t7 = -1
let t14 = -1
meas tran tf when v(clk)=$&hv fall=3
if tf gt 0
  meas tran tr when v(clk)=$&hv rise=1 td=$&tf
  meas tran tpb when v(xsa.phib)=$&hv fall=1 td=$&tf
  meas tran tpl when v(xsa.phil)=$&hv rise=1 td=$&tf
  meas tran t7 when v(xsa.d7)=$&hv fall=1 td=$&tf
  meas tran t14 when v(xsa.d14)=$&hv rise=1 td=$&tf
end
if tpl gt 0
  meas tran tq when v(q)=$&q90 rise=1 td=$&tpl
  meas tran tsr when v(xsa.st)=$&hv rise=1 td=$&tpl
end
if tsr gt 0
  meas tran tsf when v(xsa.st)=$&hv fall=1 td=$&tsr
end
let ok = (tf gt 0) and (tr gt tf) and (tpb gt tf) and (tpl gt tpb) and (tsr gt tpl) and (tsf gt tsr)
if ok
  let t_phib_ns = (tpb - tf)*1e9
  let t_phil_ns = (tpl - tf)*1e9
  let t_st_rise_ns = (tsr - tf)*1e9
  let t_st_fall_ns = (tsf - tf)*1e9
  let t_clk_rise_ns = (tr - tf)*1e9
  print t_phib_ns t_phil_ns t_st_rise_ns t_st_fall_ns t_clk_rise_ns
  if (t7 gt tf) and (t14 gt tf)
    let t_d7_ns = (t7 - tf)*1e9
    let t_d14_ns = (t14 - tf)*1e9
    print t_d7_ns t_d14_ns
  else
    echo "phases: a tap of d7, d14 was not found after CLK fell (shown only)"
  end
  if (tq gt tpl) and (tq lt tr)
    let t_q_ns = (tq - tf)*1e9
    print t_q_ns
  else
    echo "phases: Q did not rise to 90 % of the supply before CLK rose (shown only)"
  end
  let eval_ns = t_phil_ns
  let storage_ns = t_st_fall_ns - t_st_rise_ns
  let cycle_spare_ns = t_clk_rise_ns - t_st_fall_ns
  print eval_ns storage_ns cycle_spare_ns
else
  echo "phases: a phase was not found in its place after CLK fell (CLK fall, next rise, phib, phil, st rise, st fall): no figure"
end
.endc
.end
