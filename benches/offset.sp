offset: input-referred offset of sa_core before trim, by a successive-approximation search
* sa_core with trimdac at the mid code 10000 (VBP - VBN = +1 mV at the taps), cancellation active.
* The bitlines are two sources at the common mode vicm, each through 1 kohm into 70 fF (one
* bitline's estimated load); the differential input vd is added only while a read would be on
* (CLK rise + 0.15 ns to CLK fall + 0.8 ns, where PCHB falls), so every storage sees equal inputs.
* Search: one transient, nine decisions. Decision k (at CLK fall k) moves vd by 32 mV / 2^(k-1)
* against Q (Q = 1: the trip point lies below vd). vd is held on a bench integrator, 1 pF, charged
* in a 0.9 ns window in CLK low; after nine decisions vd is within 0.125 mV of the trip point.
* Range +-64 mV. Prints:
*   vos_mv   trip point INP - INN (mV); the offset row takes its sigma over the samples
*   a_gain   small-input gain A = 1 - (share of an input step that the frozen sources follow),
*            from the first two decisions (vd 0, then +-32 mV), taken as CLK falls
*   g1       first-stage gain: change of Di- minus Di+ over the change of vd, as phil rises
*   di_drop_mv  common drop of Di at latch fire, first decision
* Ideal elements here are the bench's stimulus only (sources, integrator); none is in the IP.
* CLK rises at 0.5 ns + 4 ns k and falls (50 %) at 1.7 ns + 4 ns k; plain numbers throughout
.save v(clk) v(vdd) v(vd) v(inp) v(inn) v(q) v(xsa.sp) v(xsa.sn) v(xsa.dip) v(xsa.din) v(xsa.phig) v(xsa.phil)

Vdd vdd 0 {vdd}
Vss vss 0 0
* clock: 250 MHz, CLK high 1.2 ns, 70 ps edges, through 200 ohm
Vclk clks 0 pulse(0 {vdd} 0.5n 70p 70p 1.13n 4n)
Rclk clks clk 200

* references for the trim string: vbmid 0.15 V +- 15.5 mV, through 20 ohm
Vrl vrls 0 {0.15 - 0.0155}
Vrh vrhs 0 {0.15 + 0.0155}
Rrl vrls vrefl 20
Rrh vrhs vrefh 20
* trim code 10000, through 1 kohm
Rt4 vdd t4 1k
Rt3 0 t3 1k
Rt2 0 t2 1k
Rt1 0 t1 1k
Rt0 0 t0n 1k

* read window mask: 0.15 ns after CLK rises to 0.8 ns after it falls, 100 ps edges
Vmask mask 0 pulse(0 1 0.65n 100p 100p 1.75n 4n)
Binp inps 0 V = {vicm} + 0.5*v(vd)*v(mask)
Binn inns 0 V = {vicm} - 0.5*v(vd)*v(mask)
Rinp inps inp 1k
Rinn inns inn 1k
Cinp inp 0 70f
Cinn inn 0 70f

* search: window 1.2 ns to 2.1 ns after each CLK fall; step 32 mV halved each decision
Vwin win 0 pulse(0 1 6.9n 10p 10p 0.89n 4n)
Bstep step 0 V = 0.032 * pow(0.5, max(0, floor((time - 5.7e-9) / 4e-9)))
Bint 0 vd I = 1e-12 * v(win) * (v(q) > {vdd/2} ? -1 : 1) * v(step) / 0.9e-9
Cint vd 0 1p
Rint vd 0 1e15

xsa inp inn vbp vbn clk pchb q qb vdd vss sa_core
xdac vrefl vrefh t4 t3 t2 t1 t0n 0 vbp vbn vdd vss trimdac
* PCHB's load in the column: pch x2 and wdrv gates (about 15 fF)
Cpchb pchb 0 15f
* Q and QB drive the calibration logic's input: 5 fF each
Cq q 0 5f
Cqb qb 0 5f

.control
tran 5p 41.7n
let hv = v(vdd)[0] / 2
let dsrc = v(xsa.sp) - v(xsa.sn)
let ddi = v(xsa.din) - v(xsa.dip)
* decisions 1 and 2 are the second and third CLK falls (the first evaluates an unstored start)
meas tran src1 find dsrc when v(clk)=$&hv fall=2
meas tran src2 find dsrc when v(clk)=$&hv fall=3
meas tran vd1 find v(vd) when v(xsa.phig)=$&hv rise=2
meas tran vd2 find v(vd) when v(xsa.phig)=$&hv rise=3
meas tran di1 find ddi when v(xsa.phil)=$&hv rise=2
meas tran di2 find ddi when v(xsa.phil)=$&hv rise=3
meas tran dip1 find v(xsa.dip) when v(xsa.phil)=$&hv rise=2
meas tran din1 find v(xsa.din) when v(xsa.phil)=$&hv rise=2
let vos_mv = v(vd)[length(v(vd)) - 1] * 1000
let a_gain = 1 - (src2 - src1) / (vd2 - vd1)
let g1 = (di2 - di1) / (vd2 - vd1)
let di_drop_mv = (2 * hv - (dip1 + din1) / 2) * 1000
print vos_mv a_gain g1 di_drop_mv
.endc
.end
