* idle: sense-amplifier supply current with the clock stopped in precharge (sa_core alone)
* sa_core has its own supply source; its plate taps VBP/VBN come from two bench references through
* 1 kohm each (about the trim DAC's tap resistance), so neither the string nor the DAC is counted,
* and the bench holds sa_core alone (it serves the drawn core's own configuration too). Three cycles at 250 MHz, then CLK
* stays low: the cycle's storage ends, PCHB stays low (precharge), the plates sit on their taps and
* the frozen sources hold. The current is a transient average (no operating point: its latches
* and floating nodes would be guessed), over the last 100 ns of a 1 us stop.
* Figures (from this simulation):
*   i_sa_ua       mean current out of sa_core's supply, 900 ns .. 1 us after the last CLK fall, uA
*   i_sa_peak_ua  largest current out of that supply over the same window (a DC path shows here)
.param vbmid=0.09
.param tedge=70p
Vdd vdd 0 {vdd}
* sa_core's own supply (the measured one)
Vdds vdds 0 {vdd}
* plate taps: the mid code's levels (vbmid -+ 0.5 mV) through 1 kohm each
Vbp vbps 0 {vbmid+0.5m}
Vbn vbns 0 {vbmid-0.5m}
Rbp vbps vbp 1k
Rbn vbns vbn 1k
* clock: three pulses (tCH 1.2 ns, 70 ps edges, 4 ns period), low from 9.4 ns on; through 200 ohm
Vclk clks 0 pwl(0 0 0.2n 0 0.27n {vdd} 1.4n {vdd} 1.47n 0 4.2n 0 4.27n {vdd} 5.4n {vdd}
+ 5.47n 0 8.2n 0 8.27n {vdd} 9.4n {vdd} 9.47n 0)
Rclk clks clk 200
* bitlines precharged and equal: both inputs at the supply through 1 kohm, 70 fF each
Rinp vdd inp 1k
Rinn vdd inn 1k
Cinp inp 0 70f
Cinn inn 0 70f
Xsa inp inn vbp vbn clk pchb q qb vdds 0 sa_core
Cpch pchb 0 15f
Cq q 0 10f
Cqb qb 0 10f
.save i(vdds) v(pchb) v(q)
* Gear integration: the trapezoidal rule rings (+-10 uA, alternate steps) on long quiet steps
.options method=gear
.control
set num_threads=1
tran 1n 1.01u
meas tran iavg avg i(vdds) from=910n to=1.01u
meas tran imin min i(vdds) from=910n to=1.01u
meas tran pchb_end find v(pchb) at=1.01u
let i_sa_ua = -iavg*1e6
let i_sa_peak_ua = -imin*1e6
* PCHB must be low (precharge on): otherwise the clock did not stop in precharge
if pchb_end > 0.2
  echo "idle: PCHB is not low at the end; not in precharge: no figure"
else
  print i_sa_ua i_sa_peak_ua
end
.endc
.end
